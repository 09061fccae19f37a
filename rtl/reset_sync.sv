module reset_sync #(
  parameter bit FALLING = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  output logic sync_rst_n
);

  // asserted at once, released on the second active edge
  logic [1:0] stages;

  if (FALLING) begin : falling_edge
    always_ff @(negedge clk or negedge rst_n) begin
      if (!rst_n) stages <= '0;
      else        stages <= {stages[0], 1'b1};
    end
  end else begin : rising_edge
    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) stages <= '0;
      else        stages <= {stages[0], 1'b1};
    end
  end

  assign sync_rst_n = stages[1];

endmodule
