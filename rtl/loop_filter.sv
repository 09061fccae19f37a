module loop_filter (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               run,
  input  logic [9:0]         preset_code,
  input  logic signed [23:0] phi,
  input  logic [23:0]        k2,
  input  logic signed [31:0] feed,
  output logic [9:0]         dac_code,
  output logic               at_rail
);

  localparam int KF = 58;
  localparam logic signed [47:0] TOP = 48'sd1024 <<< 24;

  // y in periods and the integral in DAC codes, both with 24 fraction bits
  logic signed [31:0] y;
  logic signed [35:0] integral;

  // IIR pole a = 23/64, close to 0.36
  logic signed [32:0] lead;
  logic signed [38:0] lead_scaled;
  logic signed [31:0] y_next;
  assign lead        = $signed({phi, 8'd0}) - y;
  assign lead_scaled = 39'(lead) * 39'sd41;
  assign y_next      = y + 32'(lead_scaled >>> 6);

  // K2 y with y cut to 16 fraction bits, which leaves 2^-16 of a period
  logic signed [23:0] y_short;
  logic signed [48:0] product;
  logic signed [47:0] gained, integral_sum, total, rounded;
  logic signed [35:0] integral_next;
  assign y_short      = 24'(y_next >>> 8);
  assign product      = $signed({1'b0, k2}) * y_short;
  assign gained       = 48'(product >>> 12);
  assign integral_sum = 48'(integral) + gained + 48'(feed);

  // clamp the integral to the DAC range to avoid windup
  always_comb begin
    if (integral_sum < 0)         integral_next = '0;
    else if (integral_sum >= TOP) integral_next = 36'(TOP - 1);
    else                          integral_next = 36'(integral_sum);
  end

  assign total   = gained * KF + 48'(integral_next);
  assign rounded = (total + (48'sd1 <<< 23)) >>> 24;

  logic [9:0] code_next;
  always_comb begin
    if (rounded < 0)          code_next = 10'd0;
    else if (rounded > 1023)  code_next = 10'd1023;
    else                      code_next = rounded[9:0];
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      y        <= '0;
      integral <= '0;
      dac_code <= 10'd512;
    end else if (!run) begin
      y        <= '0;
      integral <= $signed({2'b00, preset_code, 24'd0});
      dac_code <= preset_code;
    end else begin
      y        <= y_next;
      integral <= integral_next;
      dac_code <= code_next;
    end
  end

  assign at_rail = (dac_code == 10'd0) || (dac_code == 10'd1023);

endmodule
