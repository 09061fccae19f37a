`timescale 1ps/1fs

module logic_watchdog_check;

  logic ref_clk = 1'b0;
  logic mon_clk = 1'b0;
  logic lor;
  logic running = 1'b1;
  real mon_half_ps;
  int rises = 0;

  lor_watchdog_model watchdog (.ref_clk, .mon_clk, .lor);

  // mon_clk at exactly the reference rate and phase, as at 0.8 GHz
  initial begin
    if (!$value$plusargs("mon_half_ps=%f", mon_half_ps)) mon_half_ps = 10000.0;
    forever #(mon_half_ps) mon_clk = ~mon_clk;
  end

  always #(10000.0) if (running) ref_clk = ~ref_clk;

  always @(posedge lor) begin
    rises++;
    $display("lor %.3f", $realtime);
  end

  always @(negedge lor) $display("clear %.3f", $realtime);

  initial begin
    #(20.0e6);
    running = 1'b0;
    $display("stop %.3f", $realtime);
    #(2.0e6);
    running = 1'b1;
    #(2.0e6);
    $display("rises %0d", rises);
    $finish;
  end

endmodule
