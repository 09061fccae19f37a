`timescale 1ps/1fs

module logic_reference_check;

  logic clock;
  real offset_ps;

  reference_source reference (.clock, .offset_ps);

  always @(posedge clock) $display("rise %.3f offset %.3f", $realtime, offset_ps);
  always @(negedge clock) $display("fall %.3f", $realtime);

  initial #(200000.0) $finish;

endmodule
