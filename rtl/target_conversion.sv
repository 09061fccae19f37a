module target_conversion (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] target_ps,
  input  logic [28:0] n_target,
  output logic [15:0] c0
);

  // c0 = t N / 20 ns in output periods with 12 fraction bits, which is t N / 320000 with N cut to
  // 16 fraction bits. The division is a product with 2^37 / 320000 rounded up, taken from t N as
  // registered at the last edge, so c0 follows its inputs one edge later. Both roundings together
  // stay within 0.75 LSB.
  localparam logic [18:0] RECIPROCAL = 19'd429497;

  logic [36:0] product;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) product <= '0;
    else        product <= target_ps * n_target[28:8];
  end

  // rounded to the nearest LSB, held at the top of the range
  logic [55:0] scaled;
  logic [20:0] rounded;
  assign scaled  = 56'(product) * 56'(RECIPROCAL);
  assign rounded = {1'b0, scaled[55:36]} + 21'd1;
  assign c0 = (rounded[20:17] != 0) ? 16'hffff : rounded[16:1];

endmodule
