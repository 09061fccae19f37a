module mon_counter (
  input  logic       mon_clk,
  input  logic       rst_n,
  output logic [5:0] mon_gray
);

  logic mon_rst_n;
  reset_sync mon_reset (.clk(mon_clk), .rst_n, .sync_rst_n(mon_rst_n));

  // the gray word leaves straight from flops, so one bit moves per edge
  logic [5:0] count, count_next;
  assign count_next = count + 6'd1;

  always_ff @(posedge mon_clk or negedge mon_rst_n) begin
    if (!mon_rst_n) begin
      count    <= '0;
      mon_gray <= '0;
    end else begin
      count    <= count_next;
      mon_gray <= count_next ^ (count_next >> 1);
    end
  end

endmodule
