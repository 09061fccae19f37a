`timescale 1ns / 1ps

module rtl_tb_ports;

  logic        ref_clk = 1'b1, rst_n = 1'b0, restart = 1'b0, lor_async = 1'b0;
  logic [5:0]  mon_gray = '0;
  logic [28:0] n_target = 29'd24 << 24;
  logic        spread_enable = 1'b1, cal_stored = 1'b0;
  logic [3:0]  band;
  logic [9:0]  dac_code;
  logic [4:0]  modulus;
  logic        byp, lock, lol, cal_fail, running, spread_active, ref_toggle;
  logic [1:0]  triangle_quarter;
  logic [2:0]  mon_increment;
  logic [3:0]  result_band;
  logic [9:0]  result_code;
  logic [23:0] result_gain, result_kdco;
  logic signed [10:0] debug_code;
  logic        debug_code_valid;
  logic signed [31:0] debug_e_q;
  logic signed [23:0] debug_phi;
  logic [23:0] debug_gain;
  logic [9:0]  debug_phase;

  // a frozen reading, so the loop runs without locking
  devspread_ctrl dut (
    .ref_clk, .rst_n, .restart,
    .tdc_state(15'b010110101010101), .tdc_count(5'd2), .tdc_sign(1'b1), .tdc_over(1'b0),
    .mon_gray, .lor_async,
    .n_target, .spread_enable, .cal_stored,
    .cal_band(4'd5), .cal_code(10'd526), .cal_gain(24'd1820445), .cal_gain_settled(1'b0), .cal_kdco(24'd418892),
    .cal_c0(16'd9830), .lock_cycles(10'd64), .bias_wait_cycles(16'd0),
    .band, .dac_code, .modulus, .byp, .lock, .lol,
    .cal_fail, .running, .triangle_quarter, .spread_active, .ref_toggle, .mon_increment,
    .result_band, .result_code, .result_gain, .result_kdco,
    .debug_code, .debug_code_valid, .debug_e_q, .debug_phi, .debug_gain, .debug_phase
  );

  always #10 ref_clk = ~ref_clk;

  // mon_clk edges per reference period, counted in Gray code between reference edges
  integer mon_rate = 2;
  logic [5:0] mon_binary = '0;
  always @(posedge ref_clk) begin
    #5;
    repeat (mon_rate) begin
      mon_binary = mon_binary + 6'd1;
      mon_gray = mon_binary ^ (mon_binary >> 1);
      #1;
    end
  end

  integer edge_count = 0;
  always @(negedge ref_clk) edge_count++;

  task automatic report(input string name, input integer value);
    $display("CHECK %s %0d", name, value);
  endtask

  task automatic pulse_restart;
    @(posedge ref_clk) restart = 1'b1;
    @(posedge ref_clk) restart = 1'b0;
  endtask

  integer start_edge, quarter_changes [4], last_quarter, toggles, fail_lol, restart_edge, stop_edge;
  integer n_at_stop, increments [8], lor_edge;
  logic   previous_toggle;

  initial begin
    // every band and code gives the same count, so the gain count finds no slope
    #25 rst_n = 1'b1;
    repeat (100) @(negedge ref_clk);
    #1 report("fail_during_search", cal_fail);
    report("search_running", running);
    repeat (1000) @(negedge ref_clk);
    #1 report("fail_without_slope", cal_fail);
    report("fail_running", running);
    report("fail_lol", lol);

    // a restart with stored calibration starts the loop
    cal_stored = 1'b1;
    pulse_restart();
    start_edge = edge_count;
    while (!running && edge_count < start_edge + 200) @(negedge ref_clk);
    #1 report("start_edges_after_restart", edge_count - start_edge);
    report("fail_cleared", cal_fail);
    report("result_band", result_band);
    report("result_code", result_code);

    // quarters of the triangle, and the reference toggle
    last_quarter = triangle_quarter;
    for (int q = 0; q < 4; q++) quarter_changes[q] = 0;
    toggles = 0;
    previous_toggle = ref_toggle;
    repeat (1700) begin
      @(negedge ref_clk);
      #1;
      if (triangle_quarter != last_quarter) quarter_changes[triangle_quarter]++;
      last_quarter = triangle_quarter;
      if (ref_toggle != previous_toggle) toggles++;
      previous_toggle = ref_toggle;
    end
    report("quarter_entries_0", quarter_changes[0]);
    report("quarter_entries_1", quarter_changes[1]);
    report("quarter_entries_2", quarter_changes[2]);
    report("quarter_entries_3", quarter_changes[3]);
    report("toggles_in_1700", toggles);

    // mon_clk increments at two and three edges a cycle
    for (int i = 0; i < 8; i++) increments[i] = 0;
    repeat (50) begin
      @(negedge ref_clk);
      #1 increments[mon_increment]++;
    end
    report("increment_2_at_rate_2", increments[2]);
    mon_rate = 3;
    repeat (5) @(negedge ref_clk);
    for (int i = 0; i < 8; i++) increments[i] = 0;
    repeat (50) begin
      @(negedge ref_clk);
      #1 increments[mon_increment]++;
    end
    report("increment_3_at_rate_3", increments[3]);

    // a new N is not taken until the restart, and the restart waits for the triangle's top
    while (triangle_quarter != 2) @(negedge ref_clk);
    n_target = 29'd20 << 24;
    repeat (100) @(negedge ref_clk);
    #1 report("modulus_before_restart", modulus);
    pulse_restart();
    restart_edge = edge_count;
    while (running) @(negedge ref_clk);
    stop_edge = edge_count;
    report("edges_to_stop", stop_edge - restart_edge);
    report("quarter_before_stop", last_quarter);
    repeat (3) @(negedge ref_clk);
    #1 report("modulus_after_restart", modulus);

    // loss of reference through two flops
    while (!running) @(negedge ref_clk);
    repeat (10) @(negedge ref_clk);
    #3 lor_async = 1'b1;
    lor_edge = edge_count;
    while (running) @(negedge ref_clk);
    report("lor_edges", edge_count - lor_edge);
    lor_async = 1'b0;
    $finish;
  end

  always @(negedge ref_clk) #1 if (running) last_quarter = triangle_quarter;

endmodule
