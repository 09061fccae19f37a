module loop_filter (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               run,
  input  logic               hold,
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

  // phi = code/g - target enters in parts. K2 y is kept in DAC codes and every term
  // but the code is formed ahead, so after the reading only the fine step, the wrap and
  // the feed enter, as the last rows of one carry-save sum per register.

  localparam logic [1:0] TARGET_NORMAL = 2'd0, TARGET_ZERO = 2'd1, TARGET_BELOW = 2'd2;

  // pole a = POLE/64 at 16.5 MHz and zero Kf = 48, chosen so that the -3 dB point stays
  // within 0.75 to 1.25 MHz for loop-gain errors of -20% to +25% with under 2 dB of peaking.
  // Kf + 1 is formed as 32 + 16 + 1 (times_output).
  localparam int POLE = 8;
  localparam logic signed [47:0] TOP  = 48'sd1024 <<< 24;
  localparam logic [47:0]        HALF = 48'd1 << 23;

  typedef logic [47:0] row_t;

  function automatic logic [95:0] compress(input row_t a, input row_t b, input row_t c);
    return {((a & b) | (a & c) | (b & c)) << 1, a ^ b ^ c};
  endfunction

  // a + b + c + d, one carry chain
  function automatic row_t add4(input row_t a, input row_t b, input row_t c, input row_t d);
    logic [95:0] first, second;
    first  = compress(a, b, c);
    second = compress(first[47:0], first[95:48], d);
    return second[47:0] + second[95:48];
  endfunction

  // (Kf + 1) x
  function automatic row_t times_output(input row_t x);
    logic [95:0] pair;
    pair = compress(x << 5, x << 4, x);
    return pair[47:0] + pair[95:48];
  endfunction

  // rows of a 6-bit signed multiplier times a positive multiple. the top row is inverted,
  // and its +1 goes into bit 0 of the second row, which is free.
  function automatic logic [287:0] product_rows(input logic signed [5:0] multiplier, input row_t multiple);
    row_t rows [6];
    for (int b = 0; b < 5; b++) rows[b] = multiplier[b] ? multiple << b : '0;
    rows[5] = multiplier[5] ? ~(multiple << 5) : '0;
    rows[1][0] = multiplier[5];
    return {rows[5], rows[4], rows[3], rows[2], rows[1], rows[0]};
  endfunction

  // eight early rows to two while the first late rows are compressed, then both together
  function automatic logic [95:0] sum_rows(input logic [383:0] early, input logic [383:0] late);
    logic [95:0] a, b, c, d, e, f, g, h, i, j, k, m, n;
    a = compress(early[47:0],    early[95:48],   early[143:96]);
    b = compress(early[191:144], early[239:192], early[287:240]);
    c = compress(a[47:0], a[95:48], b[47:0]);
    d = compress(b[95:48], early[335:288], early[383:336]);
    e = compress(c[47:0], c[95:48], d[47:0]);
    h = compress(e[47:0], e[95:48], d[95:48]);
    f = compress(late[47:0],    late[95:48],   late[143:96]);
    g = compress(late[191:144], late[239:192], late[287:240]);
    i = compress(f[47:0], f[95:48], g[47:0]);
    j = compress(g[95:48], late[335:288], late[383:336]);
    k = compress(i[47:0], i[95:48], j[47:0]);
    m = compress(j[95:48], h[47:0], h[95:48]);
    n = compress(k[47:0], k[95:48], m[47:0]);
    return compress(n[47:0], n[95:48], m[95:48]);
  endfunction

  // state in DAC codes, 24 fraction bits. |K2 y| stays under 3968 codes and needs 38 bits,
  // the integral 0 to 1024 codes 36 bits (see the timing document for the bounds).
  logic signed [37:0] gained;
  logic signed [35:0] integral;

  // K2 (1 - a)/g per TDC step and its multiples by 30 and 960 for the code's parts, each
  // again times Kf + 1 for the output. K2/g is registered in two halves of 1/g.
  logic [35:0] k2_low, k2_high;
  logic [29:0] step_gain;
  logic signed [47:0] step_30, step_960, output_step, output_30, output_960;

  // K2 (1 - a) times the target, from K2 times the target's two halves a row ahead, and
  // K2 (1 - a) 4 for an over-range reading, each also times Kf + 1
  logic [35:0]        ahead_low;
  logic signed [35:0] ahead_high;
  logic signed [47:0] target_gain, target_output, over_gain, over_output, under_gain, under_output;
  logic signed [23:0] ahead_short;
  assign ahead_short = 24'(target_ahead >>> 8);

  logic signed [47:0] target_term, target_term_output;
  always_comb begin
    case (target_kind)
      TARGET_NORMAL: begin target_term = target_gain; target_term_output = target_output; end
      TARGET_ZERO:   begin target_term = '0;          target_term_output = '0;            end
      TARGET_BELOW:  begin target_term = under_gain;  target_term_output = under_output;  end
      default:       begin target_term = over_gain;   target_term_output = over_output;   end
    endcase
  end

  // a K2 y from the last cycle
  logic signed [47:0] decay;
  assign decay = 48'(gained) >>> 3;

  // the target term enters inverted, with its +1 in bit 0 of the third count row
  logic [287:0] count_rows, count_output_rows;
  assign count_rows        = product_rows(count_step, step_30) | (288'd1 << 96);
  assign count_output_rows = product_rows(count_step, output_30) | (288'd1 << 96);

  // the wrap is 960 steps against the sign, inverted with its +1 in bit 0 of the third fine row
  logic [287:0] fine_rows, fine_output_rows;
  row_t wrap_row, wrap_output_row;
  logic wrap_negative;
  assign wrap_negative    = wrapped && !sign;
  assign fine_rows        = product_rows(fine_step, 48'(step_gain)) | (288'(wrap_negative) << 96);
  assign fine_output_rows = product_rows(fine_step, output_step) | (288'(wrap_negative) << 96);
  assign wrap_row         = !wrapped ? '0 : sign ? step_960 : ~step_960;
  assign wrap_output_row  = !wrapped ? '0 : sign ? output_960 : ~output_960;

  // early rows of the integral and the output
  logic [95:0] integral_base, output_a, output_b, output_c, output_base;
  assign integral_base = compress(decay, ~target_term, 48'(integral));
  assign output_a      = compress(decay << 5, decay << 4, decay);
  assign output_b      = compress(~target_term_output, 48'(integral), HALF);
  assign output_c      = compress(output_a[47:0], output_a[95:48], output_b[47:0]);
  assign output_base   = compress(output_c[47:0], output_c[95:48], output_b[95:48]);

  logic [95:0] gained_pair, integral_pair, output_pair;
  assign gained_pair   = sum_rows({count_rows, ~target_term, decay}, {48'd0, wrap_row, fine_rows});
  assign integral_pair = sum_rows({count_rows, integral_base}, {48'(feed), wrap_row, fine_rows});
  assign output_pair   = sum_rows({count_output_rows, output_base}, {48'(feed), wrap_output_row, fine_output_rows});

  // each sum fits its width, so the carry chains stop there
  logic signed [37:0] gained_next, integral_sum;
  logic signed [43:0] out_sum;
  logic signed [19:0] rounded;
  logic signed [35:0] integral_next;
  assign gained_next  = gained_pair[37:0] + gained_pair[85:48];
  assign integral_sum = integral_pair[37:0] + integral_pair[85:48];
  assign out_sum      = output_pair[43:0] + output_pair[91:48];

  // integral without windup
  always_comb begin
    if (integral_sum[37])           integral_next = '0;
    else if (|integral_sum[36:34])  integral_next = 36'(TOP - 1);
    else                            integral_next = 36'(integral_sum);
  end

  // the output takes the integral before its clamp, which differs only beyond a rail
  assign rounded = out_sum[43:24];

  logic [9:0] code_next;
  always_comb begin
    if (rounded[19])          code_next = 10'd0;
    else if (|rounded[18:10]) code_next = 10'd1023;
    else                      code_next = rounded[9:0];
  end

  // K2 (1 - a)/g as (K2/g << 6 - K2/g << 3) >> 26, from the halves
  logic [29:0] step_next;
  row_t        step_raw;
  assign step_raw  = add4(48'(k2_low) << 6, 48'(k2_high) << 18, ~(48'(k2_low) << 3), ~(48'(k2_high) << 15) + 48'd2);
  assign step_next = 30'(step_raw >> 26);

  logic [47:0] step_wide;
  assign step_wide = 48'(step_next);

  // the target the same way, arithmetic shift for its sign
  row_t               target_raw;
  logic signed [47:0] target_next;
  assign target_raw  = add4(48'(ahead_low) << 6, 48'(ahead_high) << 18, ~(48'(ahead_low) << 3),
                            ~(48'(ahead_high) << 15) + 48'd2);
  assign target_next = $signed(target_raw) >>> 18;

  logic signed [47:0] over_next;
  assign over_next = $signed({24'd0, k2}) * 48'(64 - POLE);

  // a held reading leaves the state and the code as they are. The select is formed from registers,
  // so the late sums still pass a single select on their way to the flops.
  logic take_next;
  assign take_next = run && !hold;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gained        <= '0;
      integral      <= '0;
      dac_code      <= 10'd512;
      k2_low        <= '0;
      k2_high       <= '0;
      step_gain     <= '0;
      step_30       <= '0;
      step_960      <= '0;
      output_step   <= '0;
      output_30     <= '0;
      output_960    <= '0;
      ahead_low     <= '0;
      ahead_high    <= '0;
      target_gain   <= '0;
      target_output <= '0;
      over_gain     <= '0;
      over_output   <= '0;
      under_gain    <= '0;
      under_output  <= '0;
    end else begin
      k2_low        <= k2 * reciprocal[11:0];
      k2_high       <= k2 * reciprocal[23:12];
      step_gain     <= step_next;
      step_30       <= (step_wide << 5) - (step_wide << 1);
      step_960      <= (step_wide << 10) - (step_wide << 6);
      output_step   <= times_output(step_wide);
      output_30     <= add4(step_wide << 10, step_wide << 9, ~(step_wide << 6), ~(step_wide << 1) + 48'd2);
      output_960    <= add4(step_wide << 15, step_wide << 14, ~(step_wide << 11), ~(step_wide << 6) + 48'd2);
      ahead_low     <= k2 * ahead_short[11:0];
      ahead_high    <= $signed({1'b0, k2}) * $signed(ahead_short[23:12]);
      target_gain   <= target_next;
      target_output <= times_output(target_next);
      over_gain     <= over_next;
      over_output   <= times_output(over_next);
      under_gain    <= -over_next;
      under_output  <= -times_output(over_next);
      if (take_next) begin
        gained   <= gained_next;
        integral <= integral_next;
        dac_code <= code_next;
      end else if (!run) begin
        gained   <= '0;
        integral <= $signed({2'b00, preset_code, 24'd0});
        dac_code <= preset_code;
      end
    end
  end

  assign at_rail = (dac_code == 10'd0) || (dac_code == 10'd1023);

endmodule
