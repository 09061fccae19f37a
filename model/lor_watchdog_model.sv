`timescale 1ps/1fs

module lor_watchdog_model (
  input  logic ref_clk,
  input  logic mon_clk,
  output logic lor
);

  logic toggle = 1'b0;
  logic [2:0] seen = 3'b000;
  int quiet = 0;

  // ref_clk divided by two, because mon_clk can be coherent with ref_clk at 0.8 GHz
  always @(posedge ref_clk) toggle <= ~toggle;

  always @(posedge mon_clk) begin
    seen <= {seen[1:0], toggle};
    if (seen[2] != seen[1]) quiet <= 0;
    else if (quiet < 16) quiet <= quiet + 1;
  end

  assign lor = quiet >= 16;

endmodule
