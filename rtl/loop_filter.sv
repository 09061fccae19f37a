module loop_filter (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               run,
  input  logic [9:0]         preset_code,
  input  logic signed [5:0]  count_step,
  input  logic signed [5:0]  fine_step,
  input  logic               wrapped,
  input  logic               sign,
  input  logic [1:0]         target_kind,
  input  logic signed [31:0] target_ahead,
  input  logic [23:0]        reciprocal,
  input  logic [23:0]        k2,
  input  logic signed [31:0] feed,
  output logic [9:0]         dac_code,
  output logic               at_rail
);

  // phi = code/g - target enters in parts. K2 y is kept in DAC codes and the
  // target term is formed a cycle ahead, so after the reading only the code
  // is multiplied, once.

  localparam logic [1:0] TARGET_NORMAL = 2'd0, TARGET_ZERO = 2'd1, TARGET_BELOW = 2'd2;

  // pole a = POLE/64 at 16.5 MHz and zero Kf, chosen so that the -3 dB point stays within
  // 0.75 to 1.25 MHz for loop-gain errors of -20% to +25% with under 2 dB of peaking
  localparam int POLE = 8;
  localparam int KF   = 48;
  localparam logic signed [47:0] PASS   = 48'(64 - POLE);
  localparam logic signed [47:0] OUTPUT = 48'(KF + 1);
  localparam logic signed [47:0] TOP = 48'sd1024 <<< 24;

  // state in DAC codes, 24 fraction bits
  logic signed [47:0] gained;
  logic signed [35:0] integral;

  // K2 (1 - a)/g per TDC step, K2 (1 - a) target and K2 (1 - a) 4.
  // each takes two cycles, so the target arrives two rows ahead. the step is kept with its
  // multiples by 30 and 960 for the code's parts, and again times Kf + 1 for the output.
  logic [29:0] step_gain;
  logic signed [47:0] step_30, step_960, output_step, output_30, output_960;
  logic signed [47:0] target_gain, over_gain;
  logic [47:0] k2_reciprocal;
  logic signed [48:0] ahead_product;
  logic signed [23:0] ahead_short;
  assign ahead_short = 24'(target_ahead >>> 8);

  logic signed [47:0] target_term;
  always_comb begin
    case (target_kind)
      TARGET_NORMAL: target_term = target_gain;
      TARGET_ZERO:   target_term = '0;
      TARGET_BELOW:  target_term = -over_gain;
      default:       target_term = over_gain;
    endcase
  end

  // a K2 y from the last cycle, less the target term
  logic signed [47:0] decay, settled;
  assign decay   = (gained * 48'(POLE)) >>> 6;
  assign settled = decay - target_term;

  // the code times the step, from its parts: 30 count_step + fine_step + 960 when wrapped,
  // all signed by the window
  logic signed [47:0] wrap_step, wrap_output;
  assign wrap_step   = !wrapped ? 48'sd0 : sign ? step_960 : -step_960;
  assign wrap_output = !wrapped ? 48'sd0 : sign ? output_960 : -output_960;

  logic signed [47:0] gained_next, integral_sum, out_base, out_sum, rounded;
  logic signed [35:0] integral_next;
  assign gained_next = settled + 48'(count_step) * step_30 + 48'(fine_step) * $signed({18'd0, step_gain})
                     + wrap_step;

  // integral without windup
  assign integral_sum = 48'(integral) + settled + 48'(feed) + 48'(count_step) * step_30
                      + 48'(fine_step) * $signed({18'd0, step_gain}) + wrap_step;
  always_comb begin
    if (integral_sum[47])           integral_next = '0;
    else if (|integral_sum[46:34])  integral_next = 36'(TOP - 1);
    else                            integral_next = 36'(integral_sum);
  end

  // the output takes the integral before its clamp, which differs only beyond a rail
  assign out_base = settled * OUTPUT + 48'(integral) + 48'(feed) + (48'sd1 <<< 23);
  assign out_sum  = out_base + 48'(count_step) * output_30 + 48'(fine_step) * output_step + wrap_output;
  assign rounded  = out_sum >>> 24;

  logic [9:0] code_next;
  always_comb begin
    if (rounded[47])          code_next = 10'd0;
    else if (|rounded[46:10]) code_next = 10'd1023;
    else                      code_next = rounded[9:0];
  end

  logic [29:0] step_next;
  assign step_next = 30'((54'(k2_reciprocal) * 54'(64 - POLE)) >> 26);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gained      <= '0;
      integral    <= '0;
      dac_code    <= 10'd512;
      step_gain     <= '0;
      step_30       <= '0;
      step_960      <= '0;
      output_step   <= '0;
      output_30     <= '0;
      output_960    <= '0;
      target_gain   <= '0;
      over_gain     <= '0;
      k2_reciprocal <= '0;
      ahead_product <= '0;
    end else begin
      k2_reciprocal <= k2 * reciprocal;
      ahead_product <= $signed({1'b0, k2}) * ahead_short;
      step_gain     <= step_next;
      step_30       <= $signed({18'd0, step_next}) * 48'sd30;
      step_960      <= $signed({18'd0, step_next}) * 48'sd960;
      output_step   <= $signed({18'd0, step_next}) * OUTPUT;
      output_30     <= $signed({18'd0, step_next}) * (OUTPUT * 48'sd30);
      output_960    <= $signed({18'd0, step_next}) * (OUTPUT * 48'sd960);
      target_gain   <= (48'(ahead_product) * PASS) >>> 18;
      over_gain     <= $signed({24'd0, k2}) * PASS;
      if (!run) begin
        gained   <= '0;
        integral <= $signed({2'b00, preset_code, 24'd0});
        dac_code <= preset_code;
      end else begin
        gained   <= gained_next;
        integral <= integral_next;
        dac_code <= code_next;
      end
    end
  end

  assign at_rail = (dac_code == 10'd0) || (dac_code == 10'd1023);

endmodule
