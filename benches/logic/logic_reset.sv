`timescale 1ps/1fs

module logic_reset_target #(parameter string scenario = "") (
  input  logic ref_clk,
  input  logic rst_n,
  output int   unknowns
);

  logic [3:0]  band;
  logic [9:0]  dac_code;
  logic [4:0]  modulus;
  logic        byp;
  logic        lock;
  logic        lol;
  logic signed [10:0] debug_code;
  logic        debug_code_valid;
  logic signed [31:0] debug_e_q;
  logic signed [23:0] debug_phi;
  logic [23:0] debug_gain;
  logic [9:0]  debug_phase;

  logic        cal_fail, running, spread_active, ref_toggle;
  logic [1:0]  triangle_quarter;
  logic [2:0]  mon_increment;
  logic [3:0]  result_band;
  logic [9:0]  result_code;
  logic [23:0] result_gain, result_kdco;

  devspread_ctrl control (
    .ref_clk, .rst_n, .restart(1'b0),
    .tdc_state(15'b010110101010101), .tdc_count(5'd2), .tdc_sign(1'b1), .tdc_over(1'b0),
    .mon_gray(6'b000001), .lor_async(1'b0),
    .n_target(29'd24 << 24), .spread_enable(1'b1), .cal_stored(1'b1),
    .cal_band(4'd5), .cal_code(10'd526), .cal_gain(24'd1820445), .cal_gain_settled(1'b0), .cal_kdco(24'd418892),
    .cal_c0(16'd9830), .lock_cycles(10'd64), .bias_wait_cycles(16'd100),
    .band, .dac_code, .modulus, .byp, .lock, .lol,
    .cal_fail, .running, .triangle_quarter, .spread_active, .ref_toggle, .mon_increment,
    .result_band, .result_code, .result_gain, .result_kdco,
    .debug_code, .debug_code_valid, .debug_e_q, .debug_phi, .debug_gain, .debug_phase
  );

  string flagged [$];

  // Icarus misreads $isunknown of a concatenation, so each output is tested alone
  task automatic look(input string name, input bit unknown);
    bit known = 1'b0;
    if (!unknown) return;
    foreach (flagged[i]) if (flagged[i] == name) known = 1'b1;
    if (!known) begin
      flagged.push_back(name);
      unknowns++;
      $display("  %s: %s unknown at %0.3f us", scenario, name, $realtime / 1.0e6);
    end
  endtask

  task automatic check;
    look("band", $isunknown(band));
    look("dac_code", $isunknown(dac_code));
    look("modulus", $isunknown(modulus));
    look("byp", $isunknown(byp));
    look("lock", $isunknown(lock));
    look("lol", $isunknown(lol));
    look("cal_fail", $isunknown(cal_fail));
    look("running", $isunknown(running));
    look("triangle_quarter", $isunknown(triangle_quarter));
    look("spread_active", $isunknown(spread_active));
    look("ref_toggle", $isunknown(ref_toggle));
    look("mon_increment", $isunknown(mon_increment));
    look("result_band", $isunknown(result_band));
    look("result_code", $isunknown(result_code));
    look("result_gain", $isunknown(result_gain));
    look("result_kdco", $isunknown(result_kdco));
    look("debug_code", $isunknown(debug_code));
    look("debug_code_valid", $isunknown(debug_code_valid));
    look("debug_e_q", $isunknown(debug_e_q));
    look("debug_phi", $isunknown(debug_phi));
    look("debug_gain", $isunknown(debug_gain));
    look("debug_phase", $isunknown(debug_phase));
  endtask

  initial unknowns = 0;

endmodule

module logic_reset_top #(parameter string scenario = "") (
  input  logic ref_clk,
  input  logic mon_clk,
  input  logic pclk,
  input  logic rst_n,
  input  logic presetn,
  output int   unknowns
);

  logic [31:0] prdata;
  logic        pready, pslverr;
  logic [3:0]  band;
  logic [9:0]  dac_code;
  logic [4:0]  modulus;
  logic        byp, lock, lol, lor;

  // a status read held on the bus, so prdata is driven throughout
  devspread_top top (
    .ref_clk, .mon_clk, .rst_n,
    .pclk, .presetn, .psel(1'b1), .penable(1'b1), .pwrite(1'b0), .paddr(8'h20), .pwdata(32'd0),
    .prdata, .pready, .pslverr,
    .tdc_state(15'b010110101010101), .tdc_count(5'd2), .tdc_sign(1'b1), .tdc_over(1'b0),
    .band, .dac_code, .modulus, .byp, .lock, .lol, .lor
  );

  string flagged [$];

  task automatic look(input string name, input bit unknown);
    bit known = 1'b0;
    if (!unknown) return;
    foreach (flagged[i]) if (flagged[i] == name) known = 1'b1;
    if (!known) begin
      flagged.push_back(name);
      unknowns++;
      $display("  %s: %s unknown at %0.3f us", scenario, name, $realtime / 1.0e6);
    end
  endtask

  // pins, then the outputs of the modules beside devspread_ctrl, whose own outputs, the
  // sequencer's among them, the devspread_ctrl targets check
  task automatic check;
    look("top prdata", $isunknown(prdata));
    look("top pready", $isunknown(pready));
    look("top pslverr", $isunknown(pslverr));
    look("top band", $isunknown(band));
    look("top dac_code", $isunknown(dac_code));
    look("top modulus", $isunknown(modulus));
    look("top byp", $isunknown(byp));
    look("top lock", $isunknown(lock));
    look("top lol", $isunknown(lol));
    look("top lor", $isunknown(lor));
    look("mon_counter mon_gray", $isunknown(top.counter.mon_gray));
    look("lor_watchdog lor", $isunknown(top.watchdog.lor));
    look("monitor frequency", $isunknown(top.readings.frequency_count) || $isunknown(top.readings.frequency_valid));
    look("monitor quarters", $isunknown(top.readings.quarter_count) || $isunknown(top.readings.quarter_valid));
    look("monitor phi", $isunknown(top.readings.phi_mean) || $isunknown(top.readings.phi_peak)
                        || $isunknown(top.readings.phi_stats_valid));
    look("regs restart", $isunknown(top.registers.restart));
    look("regs configuration", $isunknown(top.registers.shadow));
    look("regs cal_gain_settled", $isunknown(top.registers.cal_gain_settled));
  endtask

  initial unknowns = 0;

endmodule

module logic_reset;

  // the loop's base reading is taken at falling edge max(bias_wait_cycles + 4, 42) after release
  localparam int BASE_EDGE = 104;
  // the top starts from the registers' reset values, a bias wait of 100 cycles. byp is held
  // through the search, so the end of the wait is read from the sequencer.
  localparam int TOP_WAIT_EDGE = 104;

  logic running_clock = 1'b0;
  logic low_clock = 1'b0;
  logic high_clock = 1'b1;
  logic running_reset;
  logic low_reset = 1'b1;
  logic high_reset = 1'b1;
  int   running_unknowns;
  int   low_unknowns;
  int   high_unknowns;

  logic_reset_target #("running clock") running (.ref_clk(running_clock), .rst_n(running_reset), .unknowns(running_unknowns));
  logic_reset_target #("clock held low") held_low (.ref_clk(low_clock), .rst_n(low_reset), .unknowns(low_unknowns));
  logic_reset_target #("clock held high") held_high (.ref_clk(high_clock), .rst_n(high_reset), .unknowns(high_unknowns));

  logic sweep_clock = 1'b1;
  logic sweep_reset = 1'b0;
  int   sweep_unknowns;
  int   start_failures = 0;
  bit   sweep_done = 1'b0;

  logic_reset_target #("release swept") sweep (.ref_clk(sweep_clock), .rst_n(sweep_reset), .unknowns(sweep_unknowns));

  // the top: every clock running, every clock held, and ref_clk held while mon_clk and pclk run
  logic top_mon_clock = 1'b0;
  logic top_pclk = 1'b0;
  logic top_reset;
  logic top_host_reset;
  logic still_reset = 1'b1;
  logic still_host_reset = 1'b1;
  logic stopped_reset = 1'b1;
  int   top_running_unknowns;
  int   top_low_unknowns;
  int   top_high_unknowns;
  int   top_stopped_unknowns;
  int   top_sweep_unknowns;

  logic_reset_top #("top, clocks running") top_running (.ref_clk(running_clock), .mon_clk(top_mon_clock),
    .pclk(top_pclk), .rst_n(top_reset), .presetn(top_host_reset), .unknowns(top_running_unknowns));
  logic_reset_top #("top, clocks held low") top_held_low (.ref_clk(low_clock), .mon_clk(low_clock),
    .pclk(low_clock), .rst_n(still_reset), .presetn(still_host_reset), .unknowns(top_low_unknowns));
  logic_reset_top #("top, clocks held high") top_held_high (.ref_clk(high_clock), .mon_clk(high_clock),
    .pclk(high_clock), .rst_n(still_reset), .presetn(still_host_reset), .unknowns(top_high_unknowns));
  logic_reset_top #("top, ref_clk held") top_stopped (.ref_clk(low_clock), .mon_clk(top_mon_clock),
    .pclk(top_pclk), .rst_n(stopped_reset), .presetn(still_host_reset), .unknowns(top_stopped_unknowns));

  logic top_sweep_reset = 1'b0;
  logic top_host_sweep_reset = 1'b0;
  bit   top_sweep_done = 1'b0;
  logic_reset_top #("top, release swept") top_sweep (.ref_clk(sweep_clock), .mon_clk(top_mon_clock),
    .pclk(top_pclk), .rst_n(top_sweep_reset), .presetn(top_host_sweep_reset), .unknowns(top_sweep_unknowns));

  always #(6667.0) top_mon_clock = ~top_mon_clock;
  always #(15000.0) top_pclk = ~top_pclk;

  always #(10000.0) running_clock = ~running_clock;
  always #(10000.0) sweep_clock = ~sweep_clock;

  // release of rst_n swept across a falling edge of ref_clk in 50 ps steps. On either side
  // the base edge is counted from the first falling edge after the release, and a release
  // on the edge itself may take either one.
  initial begin
    int edges, first_valid, earliest, latest;
    real edge_ps;
    for (int offset_ps = -1000; offset_ps <= 1000; offset_ps += 50) begin
      sweep_reset = 1'b0;
      repeat (4) @(negedge sweep_clock);
      edge_ps = $realtime + 20000.0;
      #(20000.0 + offset_ps) sweep_reset = 1'b1;
      edges = 0;
      first_valid = -1;
      while (edges < BASE_EDGE + 20 && first_valid < 0) begin
        @(negedge sweep_clock);
        edges++;
        #(1000.0);
        sweep.check();
        if (sweep.debug_code_valid) first_valid = edges;
      end
      earliest = (offset_ps == 0) ? BASE_EDGE + 1 : BASE_EDGE + 2;
      latest = (offset_ps == 0) ? BASE_EDGE + 3 : BASE_EDGE + 2;
      if (first_valid < earliest || first_valid > latest) begin
        start_failures++;
        $display("  release swept: release %0d ps from the edge, first valid row at edge %0d, expected %0d",
                 offset_ps, first_valid, BASE_EDGE + 2);
      end
    end
    sweep_done = 1'b1;
  end

  // the top's bias wait ends on a fixed falling edge after the release; a release on the edge
  // itself may take either one
  initial begin
    int edges, wait_edge, earliest, latest;
    wait (sweep_done);
    top_host_sweep_reset = 1'b1;
    for (int offset_ps = -1000; offset_ps <= 1000; offset_ps += 50) begin
      top_sweep_reset = 1'b0;
      repeat (4) @(negedge sweep_clock);
      #(20000.0 + offset_ps) top_sweep_reset = 1'b1;
      edges = 0;
      wait_edge = -1;
      while (edges < TOP_WAIT_EDGE + 20 && wait_edge < 0) begin
        @(negedge sweep_clock);
        edges++;
        #(1000.0);
        top_sweep.check();
        if (top_sweep.top.control.start_sequence.bias_done) wait_edge = edges;
      end
      earliest = (offset_ps == 0) ? TOP_WAIT_EDGE - 1 : TOP_WAIT_EDGE;
      latest = (offset_ps == 0) ? TOP_WAIT_EDGE + 1 : TOP_WAIT_EDGE;
      if (wait_edge < earliest || wait_edge > latest) begin
        start_failures++;
        $display("  top, release swept: release %0d ps from the edge, bias wait over at edge %0d, expected %0d",
                 offset_ps, wait_edge, TOP_WAIT_EDGE);
      end
    end
    top_sweep_done = 1'b1;
  end

  // top with every clock running: reset from power-up, released through a calibration that
  // fails on the flat mon_clk, then asserted again
  initial begin
    #(100.0) top_reset = 1'b0;
    top_host_reset = 1'b0;
    #(1000.0) top_running.check();
    #(99000.0) top_running.check();
    top_reset = 1'b1;
    top_host_reset = 1'b1;
    repeat (1200) @(negedge running_clock) #(1000.0) top_running.check();
    if (!top_running.top.control.cal_fail) begin
      start_failures++;
      $display("  top, clocks running: no cal_fail after 1200 cycles of a flat mon_clk");
    end
    top_reset = 1'b0;
    top_host_reset = 1'b0;
    #(1000.0) top_running.check();
  end

  // top with the reference held still, released into a missing reference
  initial begin
    #(5000.0);
    stopped_reset = 1'b0;
    #(1000.0) top_stopped.check();
    #(200000.0) stopped_reset = 1'b1;
    repeat (100) @(posedge top_mon_clock) #(1000.0) top_stopped.check();
    if (!top_stopped.lor || top_stopped.lock || !top_stopped.lol) begin
      start_failures++;
      $display("  top, ref_clk held: lor %b lock %b lol %b after 100 mon_clk cycles", top_stopped.lor,
               top_stopped.lock, top_stopped.lol);
    end
  end

  // running clock: reset from power-up, released, then asserted again
  initial begin
    #(100.0) running_reset = 1'b0;
    #(1000.0) running.check();
    #(99000.0) running.check();
    running_reset = 1'b1;
    repeat (200) @(negedge running_clock) #(1000.0) running.check();
    running_reset = 1'b0;
    #(1000.0) running.check();
  end

  // clock held still at either level, reset asserted without an edge
  initial begin
    #(5000.0);
    low_reset = 1'b0;
    high_reset = 1'b0;
    still_reset = 1'b0;
    still_host_reset = 1'b0;
    #(1000.0);
    held_low.check();
    held_high.check();
    top_held_low.check();
    top_held_high.check();
    #(4000000.0);
    held_low.check();
    held_high.check();
    top_held_low.check();
    top_held_high.check();
    wait (sweep_done && top_sweep_done);
    $display("reset_start_failures = %0d", start_failures);
    $display("reset_unknowns = %0d", running_unknowns + low_unknowns + high_unknowns + sweep_unknowns
             + top_running_unknowns + top_low_unknowns + top_high_unknowns + top_stopped_unknowns
             + top_sweep_unknowns);
    $finish;
  end

endmodule
