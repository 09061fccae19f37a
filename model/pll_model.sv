`timescale 1ps/1fs

module pll_model (
  input  logic        rst_n,
  input  logic        restart,
  input  logic [28:0] n_target,
  input  logic        spread_enable,
  input  logic        cal_stored,
  input  logic [3:0]  cal_band,
  input  logic [9:0]  cal_code,
  input  logic [23:0] cal_gain,
  input  logic [23:0] cal_kdco,
  input  logic [15:0] cal_c0,
  input  logic [9:0]  lock_cycles,
  input  logic [15:0] bias_wait_cycles,
  output logic        ref_clk,
  output logic        lock,
  output logic        lol
);

  logic [14:0] tdc_state;
  logic [4:0]  tdc_count;
  logic        tdc_sign;
  logic        tdc_over;
  logic [3:0]  band;
  logic [9:0]  dac_code;
  logic [4:0]  modulus;
  logic        byp;
  logic signed [10:0] debug_code;
  logic        debug_code_valid;
  logic signed [31:0] debug_e_q;
  logic signed [23:0] debug_phi;
  logic [23:0] debug_gain;
  logic [9:0]  debug_phase;
  logic        oscillator;
  logic        divided;
  logic        prescaled;
  real         frequency_hz;
  real         reference_offset_ps;
  logic        lor;
  logic        loop_lock, loop_lol;
  logic        cal_fail, running, spread_active, ref_toggle;
  logic [1:0]  triangle_quarter;
  logic [2:0]  mon_increment;
  logic [3:0]  result_band;
  logic [9:0]  result_code;
  logic [23:0] result_gain, result_kdco;
  logic [5:0]  mon_count = '0;
  logic [5:0]  mon_gray;

  reference_source reference (.clock(ref_clk), .offset_ps(reference_offset_ps));

  devspread_ctrl control (
    .ref_clk, .rst_n, .restart,
    .tdc_state, .tdc_count, .tdc_sign, .tdc_over,
    .mon_gray, .lor_async(lor),
    .n_target, .spread_enable, .cal_stored,
    .cal_band, .cal_code, .cal_gain, .cal_gain_settled(1'b0), .cal_kdco, .cal_c0,
    .lock_cycles, .bias_wait_cycles,
    .band, .dac_code, .modulus, .byp, .lock(loop_lock), .lol(loop_lol),
    .cal_fail, .running, .triangle_quarter, .spread_active, .ref_toggle, .mon_increment,
    .result_band, .result_code, .result_gain, .result_kdco,
    .debug_code, .debug_code_valid, .debug_e_q, .debug_phi, .debug_gain, .debug_phase
  );

  // the pins as the top module gates them: no lock while the watchdog flags the reference
  assign lock = loop_lock && !lor;
  assign lol  = loop_lol || lor;

  // Gray count of the prescaled output, as the monitor domain gives it
  always @(posedge prescaled) mon_count <= mon_count + 6'd1;
  assign mon_gray = mon_count ^ (mon_count >> 1);

  tdc_model tdc (
    .reference(ref_clk), .divided,
    .state(tdc_state), .count(tdc_count), .sign(tdc_sign), .over(tdc_over)
  );

  oscillator_model dco (.band, .code(dac_code), .out(oscillator), .frequency_hz);

  divider_model divider (.oscillator, .modulus, .divided, .prescaled);

  // the watchdog of the monitor domain is not part of devspread_ctrl
  lor_watchdog_model watchdog (.ref_clk, .mon_clk(prescaled), .lor);

  // edge times and the time error of each reference cycle
  real reference_edge_ps = 0.0;
  real divided_edge_ps = -1.0e9;
  real time_error_ps = 0.0;
  longint cycles = 0;
  longint oscillator_edges = 0;
  longint edges_at_divided = 0;
  longint periods_in_cycle = 0;

  real oscillator_edge_ps = 0.0;
  real edge_before_reference_ps = 0.0;
  longint edges_at_reference = 0;

  always @(posedge oscillator) begin
    oscillator_edges++;
    oscillator_edge_ps = $realtime;
  end

  always @(posedge ref_clk) begin
    reference_edge_ps = $realtime;
    edges_at_reference = oscillator_edges;
    edge_before_reference_ps = oscillator_edge_ps;
    cycles++;
  end

  always @(posedge divided) begin
    divided_edge_ps = $realtime;
    periods_in_cycle = oscillator_edges - edges_at_divided;
    edges_at_divided = oscillator_edges;
  end

  always @(negedge ref_clk)
    time_error_ps = (divided_edge_ps > reference_edge_ps - 10000.0)
                  ? divided_edge_ps - reference_edge_ps
                  : divided_edge_ps + 20000.0 - reference_edge_ps;

  // assertions on lock, band order and spread bounds, from two cycles after reset release
  int    assertion_failures = 0;
  string first_assertion = "";
  string assertions [$];
  bit    check_spread_bounds = 1'b1;
  bit    checking = 1'b0;
  bit    lock_seen = 1'b0;
  real   lock_ps = -1.0;
  real   target_hz;
  real   output_period_ps;
  real   cancelled_ps;
  real   previous_error_ps = 0.0;
  real   window_start_ps;
  real   frequency_ratio;
  longint window_start_edges;
  int    window_cycles = 0;
  int    beyond = 0;
  int    held_band = -1;
  int    unknown_controls_at_release;
  int    divider_faults_at_release;

  task automatic flag(input string reason, input string detail = "");
    bit known = 1'b0;
    foreach (assertions[i]) if (assertions[i] == reason) known = 1'b1;
    if (!known) begin
      assertions.push_back(reason);
      assertion_failures++;
      if (first_assertion == "") first_assertion = reason;
      $display("  %0.3f us: %s%s", $realtime / 1.0e6, reason, detail);
    end
  endtask

  // the table must fall with band at both ends of the DAC
  initial begin
    #1;
    for (int b = 1; b < 16; b++)
      for (int c = 0; c < 1024; c += 1023)
        if (dco.frequency(b, c) >= dco.frequency(b - 1, c))
          flag("oscillator table out of band order", $sformatf(" (band %0d code %0d)", b, c));
  end

  always @(posedge rst_n) begin
    checking = 1'b0;
    unknown_controls_at_release = dco.unknown_controls;
    divider_faults_at_release = divider.out_of_range + divider.unknown_moduli;
    @(negedge ref_clk);
    @(negedge ref_clk);
    checking = rst_n;
  end

  always @(negedge rst_n) checking = 1'b0;

  always @(negedge ref_clk) if (checking) begin
    #2;
    target_hz = n_target / 16777216.0 * 1.0e12 / reference.period_ps;
    output_period_ps = 1.0e12 / target_hz;

    // Icarus misreads $isunknown of a concatenation, so each output is tested alone
    if ($isunknown(lock) || $isunknown(lol) || $isunknown(band) || $isunknown(dac_code)
        || $isunknown(modulus) || $isunknown(byp))
      flag("unknown output after reset", $sformatf(" (lock %b lol %b band %b dac %b modulus %b byp %b)",
           lock, lol, band, dac_code, modulus, byp));
    if (dco.unknown_controls != unknown_controls_at_release)
      flag("oscillator given unknown controls");
    if (divider.out_of_range + divider.unknown_moduli != divider_faults_at_release)
      flag("divider given a modulus outside its range");

    // the logic reports a window one cycle after the window closed
    cancelled_ps = previous_error_ps - (debug_e_q / 16777216.0 + cal_c0 / 4096.0) * output_period_ps;
    previous_error_ps = time_error_ps;
    if (lock) begin
      if (!lock_seen) lock_ps = $realtime;
      lock_seen = 1'b1;
      if (cancelled_ps > 0.5 * output_period_ps || cancelled_ps < -0.5 * output_period_ps) beyond++;
      else beyond = 0;
      if (beyond == 5) flag("lock asserted while the cancelled error stays beyond half a period");
      if (lol) flag("lock and loss of lock asserted together");
      if (held_band >= 0 && band != held_band) flag("band changed while locked");
      held_band = band;
      if (dac_code == 0 || dac_code == 1023) flag("DAC code at a rail while locked");
    end else begin
      beyond = 0;
      held_band = -1;
    end
  end

  // spread bounds on the mean frequency of 16 divider cycles
  always @(posedge divided) if (checking) begin
    #1;
    if (window_cycles == 16) begin
      frequency_ratio = (edges_at_divided - window_start_edges)
                      / (($realtime - window_start_ps) * 1.0e-12) / target_hz - 1.0;
      if (lock && check_spread_bounds
          && (frequency_ratio > 0.0015 || frequency_ratio < (spread_enable ? -0.0065 : -0.0015)))
        flag("mean frequency outside the spread bounds while locked",
             $sformatf(" (%.4f%%)", 100.0 * frequency_ratio));
      window_cycles = 0;
    end
    if (window_cycles == 0) begin
      window_start_ps = $realtime;
      window_start_edges = edges_at_divided;
    end
    window_cycles++;
  end

  // per-cycle trace, written just after the logic has acted
  int trace = 0;
  string trace_file;

  initial
    if ($value$plusargs("trace=%s", trace_file)) begin
      trace = $fopen(trace_file, "w");
      if (trace == 0) $fatal(1, "pll_model: cannot write %s", trace_file);
      $fwrite(trace, "cycle time_ns ref_offset_ps divided_ps error_ps periods sign over tdc_phase tdc_code code_valid e_q phi gain band dac modulus lock lol frequency_hz oscillator_edges oscillator_edge_ps\n");
    end

  always @(negedge ref_clk) if (trace != 0) begin
    #1;
    $fwrite(trace, "%0d %.3f %.3f %.3f %.3f %0d %b %b %0d %0d %b %.8f %.6f %.6f %0d %0d %0d %b %b %.1f %0d %.3f\n",
            cycles, $realtime / 1000.0, reference_offset_ps, divided_edge_ps, time_error_ps,
            periods_in_cycle, tdc_sign, tdc_over, debug_phase, debug_code, debug_code_valid,
            debug_e_q / 16777216.0, debug_phi / 65536.0, debug_gain / 65536.0,
            band, dac_code, modulus, lock, lol, frequency_hz, edges_at_reference, edge_before_reference_ps);
  end

endmodule
