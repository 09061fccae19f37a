`timescale 1ns / 1ps

module rtl_tb_lor_watchdog;

  logic ref_clk = 1'b1, mon_clk = 1'b0, rst_n = 1'b1;
  logic ref_toggle = 1'b0;
  logic lor;

  // +watch_clock feeds ref_clk itself to the watchdog, the fault of the design review, DR-6
  bit   watch_clock = 1'b0;
  logic watched;
  assign watched = watch_clock ? ref_clk : ref_toggle;

  lor_watchdog dut (.mon_clk, .rst_n, .ref_toggle(watched), .lor);

  // the reference domain's toggle flop
  always @(negedge ref_clk or negedge rst_n) begin
    if (!rst_n) ref_toggle <= 1'b0;
    else        ref_toggle <= ~ref_toggle;
  end

  // clocks run while enabled, each with its own half period
  realtime ref_half = 10.0, mon_half = 10.0;
  bit      ref_run = 1'b0, mon_run = 1'b0;

  // a clock stopped inside a half period stays at its level
  always begin
    if (ref_run) begin
      #(ref_half);
      if (ref_run) ref_clk = ~ref_clk;
    end else @(ref_run);
  end

  always begin
    if (mon_run) begin
      #(mon_half);
      if (mon_run) mon_clk = ~mon_clk;
    end else @(mon_run);
  end

  integer  failures = 0, unknowns = 0;
  longint  mon_edges = 0;
  longint  lor_rises = 0;

  always @(posedge mon_clk) begin
    mon_edges++;
    if (lor !== 1'b0 && lor !== 1'b1) begin
      if (unknowns == 0) $display("FAIL unknown_output %0t", $realtime);
      unknowns++;
    end
  end

  always @(posedge lor) lor_rises++;

  task automatic report(input string name, input bit good, input string value);
    if (good) $display("PASS %s %s", name, value);
    else begin
      $display("FAIL %s %s", name, value);
      failures++;
    end
  endtask

  // reset with both clocks held still, so only the asynchronous path acts
  task automatic reset_case;
    ref_run = 1'b0;
    mon_run = 1'b0;
    #5 rst_n = 1'b0;
    #50;
    report("reset_held_clock", lor === 1'b0, $sformatf("%b", lor));
    #50 rst_n = 1'b1;
    #50;
    report("reset_released_held_clock", lor === 1'b0, $sformatf("%b", lor));
  endtask

  // start both clocks, mon_clk at a given frequency and offset from the reference
  task automatic start(input real mon_hertz, input realtime offset);
    mon_half = 0.5e9 / mon_hertz;
    ref_clk = 1'b1;
    mon_clk = 1'b0;
    ref_run = 1'b1;
    #(offset) mon_run = 1'b1;
  endtask

  // lor stays low with the reference present
  task automatic present_case(input string name, input real mon_hertz, input realtime offset,
                              input realtime span);
    reset_case();
    start(mon_hertz, offset);
    #1000;
    lor_rises = 0;
    #(span);
    report(name, lor === 1'b0 && lor_rises == 0, $sformatf("%b %0d", lor, lor_rises));
  endtask

  // mon_clk edges counted from the last change of ref_toggle
  longint edges_at_toggle = 0;
  always @(ref_toggle) edges_at_toggle = mon_edges;

  task automatic wait_for_lor(input logic level, input int limit);
    for (int k = 0; k < limit && lor !== level; k++) begin
      @(posedge mon_clk);
      #0.001;
    end
  endtask

  // the reference stops with ref_clk high or low, and later returns
  task automatic stop_case(input string name, input real mon_hertz, input bit stop_level,
                           input bit returns);
    longint  edges_to_lor;
    realtime return_time, clear_time, mon_period;
    mon_period = 1.0e9 / mon_hertz;
    reset_case();
    start(mon_hertz, 3.217);
    #20000;
    report({name, "_present"}, lor === 1'b0, $sformatf("%b", lor));

    if (stop_level) @(posedge ref_clk);
    else            @(negedge ref_clk);
    ref_run = 1'b0;
    wait_for_lor(1'b1, 100);
    edges_to_lor = mon_edges - edges_at_toggle;
    report({name, "_lor_edges"}, lor === 1'b1 && edges_to_lor >= 13 && edges_to_lor <= 16,
           $sformatf("%0d", edges_to_lor));
    #5000;
    report({name, "_lor_held"}, lor === 1'b1, $sformatf("%b", lor));
    if (!returns) return;

    // a slow reference, one change every 12 mon_clk cycles, is not clean and keeps lor set
    ref_half = 6.0 * mon_period;
    ref_run = 1'b1;
    #5000;
    report({name, "_slow_return_held"}, lor === 1'b1, $sformatf("%b", lor));

    // at 50 MHz lor clears three mon_clk edges after the 17th change
    @(negedge ref_clk);
    ref_run = 1'b0;
    ref_half = 10.0;
    #1000;
    return_time = $realtime;
    ref_run = 1'b1;
    wait_for_lor(1'b0, 1000);
    clear_time = $realtime - return_time;
    report({name, "_clear_time"}, lor === 1'b0 && clear_time > 340.0 && clear_time < 340.0 + 4 * mon_period,
           $sformatf("%.3f", clear_time));
    lor_rises = 0;
    #100000;
    report({name, "_clear_held"}, lor === 1'b0 && lor_rises == 0, $sformatf("%0d", lor_rises));
  endtask

  initial begin
    watch_clock = $test$plusargs("watch_clock");
    #1;
    if      ($test$plusargs("reset"))       reset_case();
    else if ($test$plusargs("coherent"))    begin
      // rising mon_clk edges on, 1 ps before and 1 ps after the falling reference edge, and on the rising one
      present_case("coherent_50_falling", 50.0e6, 0.0, 1.0e6);
      present_case("coherent_50_before_falling", 50.0e6, 19.999, 1.0e6);
      present_case("coherent_50_after_falling", 50.0e6, 0.001, 1.0e6);
      present_case("coherent_50_rising", 50.0e6, 10.0, 1.0e6);
    end
    else if ($test$plusargs("detuned"))     present_case("mon_50p5", 50.5e6, 3.0, 1.0e6);
    else if ($test$plusargs("fast"))        present_case("mon_140", 140.0e6, 3.0, 1.0e6);
    else if ($test$plusargs("slow"))        present_case("mon_45", 45.0e6, 3.0, 1.0e6);
    else if ($test$plusargs("stop_high"))   begin
      stop_case("stop_high_50", 50.0e6, 1'b1, 1'b1);
      stop_case("stop_high_140", 140.0e6, 1'b1, 1'b0);
    end
    else if ($test$plusargs("stop_low"))    begin
      stop_case("stop_low_50", 50.0e6, 1'b0, 1'b0);
      stop_case("stop_low_140", 140.0e6, 1'b0, 1'b1);
    end
    else $fatal(1, "rtl_tb_lor_watchdog: no known case given");

    // reset after the run, with both clocks held
    reset_case();
    report("no_unknown", unknowns == 0, $sformatf("%0d", unknowns));
    $display("rtl_tb_lor_watchdog: %0d failures, %0d mon_clk edges", failures, mon_edges);
    $finish;
  end

endmodule
