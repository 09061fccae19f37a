`timescale 1ns / 1ps

module rtl_tb_reset_sync;

  logic clk = 1'b0, rst_n = 1'b1;
  logic rising_rst_n, falling_rst_n;

  reset_sync #(.FALLING(1'b0)) rising  (.clk, .rst_n, .sync_rst_n(rising_rst_n));
  reset_sync #(.FALLING(1'b1)) falling (.clk, .rst_n, .sync_rst_n(falling_rst_n));

  integer failures = 0;

  task automatic report(input string name, input bit good, input string value);
    if (good) $display("PASS %s %s", name, value);
    else begin
      $display("FAIL %s %s", name, value);
      failures++;
    end
  endtask

  // edges at which each output released, counted from the release of rst_n
  int rising_edges, falling_edges, rising_release, falling_release;

  task automatic edges_to_release;
    rising_edges = 0;
    falling_edges = 0;
    rising_release = -1;
    falling_release = -1;
    for (int k = 0; k < 6; k++) begin
      #5 clk = 1'b1;
      rising_edges++;
      #1 if (rising_release < 0 && rising_rst_n === 1'b1) rising_release = rising_edges;
      // the falling-edge copy never moves on a rising edge
      if (falling_release < 0 && falling_rst_n === 1'b1) falling_release = 100;
      #4 clk = 1'b0;
      falling_edges++;
      #1 if (falling_release < 0 && falling_rst_n === 1'b1) falling_release = falling_edges;
      #4;
    end
  endtask

  initial begin
    // assertion with the clock held still
    #3 rst_n = 1'b0;
    #1 report("assert_held_clock", rising_rst_n === 1'b0 && falling_rst_n === 1'b0,
              $sformatf("%b %b", rising_rst_n, falling_rst_n));
    #20 rst_n = 1'b1;
    #1 report("release_held_clock", rising_rst_n === 1'b0 && falling_rst_n === 1'b0,
              $sformatf("%b %b", rising_rst_n, falling_rst_n));

    // release on the second active edge of each kind
    edges_to_release();
    report("release_rising", rising_release == 2, $sformatf("%0d", rising_release));
    report("release_falling", falling_release == 2, $sformatf("%0d", falling_release));

    // assertion mid-cycle, between edges
    #2 rst_n = 1'b0;
    #1 report("assert_between_edges", rising_rst_n === 1'b0 && falling_rst_n === 1'b0,
              $sformatf("%b %b", rising_rst_n, falling_rst_n));

    // a release 1 ns before a rising edge still takes two whole edges
    #2 rst_n = 1'b1;
    edges_to_release();
    report("release_late_rising", rising_release == 2, $sformatf("%0d", rising_release));
    report("release_late_falling", falling_release == 2, $sformatf("%0d", falling_release));

    report("no_unknown", (^{rising_rst_n, falling_rst_n}) !== 1'bx,
           $sformatf("%b %b", rising_rst_n, falling_rst_n));
    $display("rtl_tb_reset_sync: %0d failures", failures);
    $finish;
  end

endmodule
