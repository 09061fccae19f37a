module loop_filter (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               run,
  input  logic [9:0]         preset_code,
  input  logic signed [10:0] code,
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
  localparam logic signed [47:0] TOP = 48'sd1024 <<< 24;

  // state in DAC codes, 24 fraction bits
  logic signed [47:0] gained;
  logic signed [35:0] integral;

  // K2 (1 - a)/g per TDC step, K2 (1 - a) target and K2 (1 - a) 4, with a = 23/64.
  // each takes two cycles, so the target arrives two rows ahead.
  logic [29:0] step_gain;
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
  assign decay   = (gained * 48'sd23) >>> 6;
  assign settled = decay - target_term;

  logic signed [47:0] step_product, gained_next, integral_sum, out_base, out_sum, rounded;
  logic signed [35:0] integral_next;
  assign step_product = $signed({18'd0, step_gain}) * 48'(code);
  assign gained_next  = settled + step_product;

  // integral without windup
  assign integral_sum = 48'(integral) + settled + step_product + 48'(feed);
  always_comb begin
    if (integral_sum[47])           integral_next = '0;
    else if (|integral_sum[46:34])  integral_next = 36'(TOP - 1);
    else                            integral_next = 36'(integral_sum);
  end

  // the output takes the integral before its clamp, which differs only beyond a rail
  assign out_base = settled * 48'sd59 + 48'(integral) + 48'(feed) + (48'sd1 <<< 23);
  assign out_sum  = (step_product <<< 6) - (step_product <<< 2) - step_product + out_base;
  assign rounded  = out_sum >>> 24;

  logic [9:0] code_next;
  always_comb begin
    if (rounded[47])          code_next = 10'd0;
    else if (|rounded[46:10]) code_next = 10'd1023;
    else                      code_next = rounded[9:0];
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gained      <= '0;
      integral    <= '0;
      dac_code    <= 10'd512;
      step_gain     <= '0;
      target_gain   <= '0;
      over_gain     <= '0;
      k2_reciprocal <= '0;
      ahead_product <= '0;
    end else begin
      k2_reciprocal <= k2 * reciprocal;
      ahead_product <= $signed({1'b0, k2}) * ahead_short;
      step_gain     <= 30'((54'(k2_reciprocal) * 54'd41) >> 26);
      target_gain   <= (48'(ahead_product) * 48'sd41) >>> 18;
      over_gain     <= $signed({24'd0, k2}) * 48'sd41;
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
