module spread_triangle (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic [28:0]       n_target,
  output logic [28:0]       n_value,
  output logic [11:0]       step,
  output logic signed [1:0] slope,
  output logic [1:0]        quarter,
  output logic              at_top
);

  localparam int HALF = 800;

  // N/160000 as N * 26844 / 2^32, taken from the held N so that the product starts at a flop
  logic [11:0] step_next;
  assign step_next = 12'(({15'd0, n_value} * 44'd26844 + 44'h80000000) >> 32);

  logic [10:0] count;

  // N less the offset is a register, so the modulator starts from a flop. While held it takes N
  // one edge late, which puts the reset value 16 on the first modulus after reset. While the
  // triangle runs it moves by the step at the same edges as before.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count   <= '0;
      n_value <= 29'd16 << 24;
      step    <= '0;
      slope   <= '0;
    end else if (!enable) begin
      count   <= '0;
      n_value <= n_target;
      step    <= step_next;
      slope   <= 2'sd0;
    end else begin
      count <= (count == 11'(2 * HALF - 1)) ? 11'd0 : count + 11'd1;
      if (count < 11'(HALF)) begin
        n_value <= n_value - {17'd0, step};
        slope   <= -2'sd1;
      end else begin
        n_value <= n_value + {17'd0, step};
        slope   <= 2'sd1;
      end
    end
  end

  // quarters of 400 cycles from the top, 0 while held
  always_comb begin
    if (count < 11'(HALF / 2))          quarter = 2'd0;
    else if (count < 11'(HALF))         quarter = 2'd1;
    else if (count < 11'(3 * HALF / 2)) quarter = 2'd2;
    else                                quarter = 2'd3;
  end
  assign at_top = count == 11'd0;

endmodule
