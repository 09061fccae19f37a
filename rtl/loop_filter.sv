module loop_filter (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               run,
  input  logic [9:0]         preset_code,
  input  logic signed [23:0] phi,
  input  logic signed [10:0] code,
  input  logic signed [31:0] target,
  input  logic [23:0]        reciprocal,
  input  logic [23:0]        k2,
  input  logic signed [31:0] feed,
  output logic [9:0]         dac_code,
  output logic               at_rail
);

  // phi = code * reciprocal - target. the DAC path multiplies the code once, by a
  // coefficient holding 1/g, K2 and the filter, so the code is ready in one cycle.

  localparam logic signed [47:0] KF_PLUS_ONE = 48'sd59;
  localparam logic signed [47:0] TOP = 48'sd1024 <<< 24;

  // state, 24 fraction bits
  logic signed [31:0] y;
  logic signed [35:0] integral;

  // pole a = 23/64
  logic signed [32:0] lead;
  logic signed [38:0] lead_scaled;
  logic signed [31:0] y_next;
  assign lead        = $signed({phi, 8'd0}) - y;
  assign lead_scaled = 39'(lead) * 39'sd41;
  assign y_next      = y + 32'(lead_scaled >>> 6);

  // coefficients per TDC step
  logic [47:0] k2_reciprocal;
  logic [29:0] step_gain, step_gain_next;
  assign k2_reciprocal  = k2 * reciprocal;
  assign step_gain_next = 30'((54'(k2_reciprocal) * 54'd41) >> 26);

  // part from registers
  logic signed [39:0] settled_sum;
  logic signed [23:0] settled_short;
  logic signed [48:0] settled_product;
  logic signed [47:0] settled_gain;
  assign settled_sum     = (40'(y) * 40'sd23 - 40'(target) * 40'sd41) >>> 6;
  assign settled_short   = (settled_sum > 40'sh007fffffff) ? 24'sh7fffff
                         : (settled_sum < -40'sh0080000000) ? -24'sh800000
                         : 24'(settled_sum >>> 8);
  assign settled_product = $signed({1'b0, k2}) * settled_short;
  assign settled_gain    = 48'(settled_product >>> 12);

  // integral without windup
  logic signed [47:0] step_product, integral_sum, out_sum, out_base, rounded;
  logic signed [35:0] integral_next;
  assign step_product = $signed({18'd0, step_gain}) * 48'(code);
  assign integral_sum = 48'(integral) + step_product + settled_gain + 48'(feed);
  always_comb begin
    if (integral_sum < 0)         integral_next = '0;
    else if (integral_sum >= TOP) integral_next = 36'(TOP - 1);
    else                          integral_next = 36'(integral_sum);
  end

  // the output takes the integral before its clamp, which differs only beyond a rail
  assign out_base = settled_gain * KF_PLUS_ONE + 48'(integral) + 48'(feed) + (48'sd1 <<< 23);
  assign out_sum  = (step_product <<< 6) - (step_product <<< 2) - step_product + out_base;
  assign rounded  = out_sum >>> 24;

  logic [9:0] code_next;
  always_comb begin
    if (rounded < 0)          code_next = 10'd0;
    else if (rounded > 1023)  code_next = 10'd1023;
    else                      code_next = rounded[9:0];
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      y         <= '0;
      integral  <= '0;
      dac_code  <= 10'd512;
      step_gain <= '0;
    end else begin
      step_gain <= step_gain_next;
      if (!run) begin
        y        <= '0;
        integral <= $signed({2'b00, preset_code, 24'd0});
        dac_code <= preset_code;
      end else begin
        y        <= y_next;
        integral <= integral_next;
        dac_code <= code_next;
      end
    end
  end

  assign at_rail = (dac_code == 10'd0) || (dac_code == 10'd1023);

endmodule
