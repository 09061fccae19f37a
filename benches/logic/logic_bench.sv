`timescale 1ps/1fs

module logic_bench;

  logic        rst_n;
  logic        restart = 1'b0;
  logic [28:0] n_target;
  logic        spread_enable;
  logic        cal_stored = 1'b1;
  logic [3:0]  cal_band;
  logic [9:0]  cal_code;
  logic [23:0] cal_gain;
  logic [23:0] cal_kdco;
  logic [15:0] tdc_target_ps;
  logic [9:0]  lock_cycles = 10'd64;
  logic [15:0] bias_wait_cycles = 16'd100;
  logic        ref_clk;
  logic        lock;
  logic        lol;
  logic        lor;
  logic        cal_fail;

  pll_model pll (.*);

  string case_name;
  string why = "";
  int failures = 0;

  real n_value;
  real target_hz;
  real period_ps;
  real step_ps;
  real gain_error;
  real gain_true;
  real target_ps = 1900.0;
  real loop_gain;
  real run_us;
  real release_ps;
  bit  checking = 1'b0;
  bit  spread;
  bit  expect_failure = 1'b0;
  bit  stop_case = 1'b0;
  bit  relocked = 1'b0;
  bit  search_case = 1'b0;
  int  count_shift = 0;
  int  lor_edges = 0;
  real read_started_ps;
  logic [31:0] status_word;
  real kdco_error;
  int  divider_phase;
  bit  ff_case = 1'b0;
  bit  late_target = 1'b0;
  bit  loop_start_case = 1'b0;
  int  start_mhz;
  int  start_phase;
  string start_name;

  // word changes near the divider's load edge, watched after a search from the edge after the
  // first held word of the sweep that aligns the loop start
  bit  load_armed = 1'b0;
  logic_load_check load_check (.armed(load_armed), .modulus(pll.modulus), .divided(pll.divided));

  // each reason is counted and printed once
  string reasons [$];

  task automatic fail(input string reason, input string detail = "");
    bit known = 1'b0;
    foreach (reasons[i]) if (reasons[i] == reason) known = 1'b1;
    if (!known) begin
      reasons.push_back(reason);
      failures++;
      if (why == "") why = reason;
      $display("  %0.3f us: %s%s", $realtime / 1.0e6, reason, detail);
    end
  endtask

  // stored calibration from the oscillator table
  function automatic int nearest_band(input real f);
    int best = 0;
    real error, best_error = 1.0e30;
    for (int b = 0; b < 16; b++) begin
      error = pll.dco.frequency(b, 512) / f - 1.0;
      if (error < 0.0) error = -error;
      if (error < best_error) begin
        best_error = error;
        best = b;
      end
    end
    return best;
  endfunction

  function automatic int code_for(input int b, input real f);
    int low = 0, high = 1023, middle;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (pll.dco.frequency(b, middle) < f) low = middle;
      else high = middle;
    end
    return (f - pll.dco.frequency(b, low) < pll.dco.frequency(b, high) - f) ? low : high;
  endfunction

  function automatic real chord_kdco(input int b);
    return (pll.dco.frequency(b, 896) - pll.dco.frequency(b, 128)) / 768.0;
  endfunction

  task automatic store_calibration(input int b, input real gain_scale);
    cal_band = b[3:0];
    cal_code = code_for(b, spread ? target_hz * 0.9975 : target_hz);
    cal_kdco = $rtoi(chord_kdco(b));
    gain_true = period_ps / step_ps;
    cal_gain = $rtoi(gain_true * gain_scale * 65536.0 + 0.5);
    tdc_target_ps = $rtoi(target_ps + 0.5);
  endtask

  // case state on every reference cycle after release
  bit  lock_lost = 1'b0;
  int  modulus_seen [32];

  // over-range readings taken while locked. The logic acts on a reading at the edge after the one
  // that takes it, and with lock still set there the DAC code must not move.
  int  cycles_in_lock = 0;
  int  over_in_lock = 0;
  int  held_rows = 0;
  real longest_window_ps = 0.0;
  bit  over_taken = 1'b0;
  bit  taken_now, acting;
  logic [9:0] code_before;

  always @(negedge ref_clk) if (checking) begin
    taken_now = lock && pll.tdc_over === 1'b1;
    acting = over_taken && lock;
    code_before = pll.dac_code;
    #2;
    if (acting) begin
      held_rows++;
      if (pll.dac_code !== code_before) fail("DAC code moved on an over-range reading in lock");
    end
    over_taken = taken_now;
    if (taken_now) over_in_lock++;
    if (lock) begin
      cycles_in_lock++;
      if (pll.time_error_ps > longest_window_ps) longest_window_ps = pll.time_error_ps;
    end
  end

  always @(negedge ref_clk) if (checking) begin
    #2;
    modulus_seen[pll.modulus]++;
    if (!lock && pll.lock_seen && !lock_lost) begin
      lock_lost = 1'b1;
      $display("  %0.3f us: lock dropped", $realtime / 1.0e6);
    end
  end

  initial begin
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "logic_bench: no +case given");
    // loop_start_<MHz>_<phase>, taken apart with substr, since Icarus reads an underscore as part of a number
    start_name = case_name.substr(11, 13);
    start_mhz = (start_name == "800") ? 800 : 1200;
    start_name = case_name.substr(case_name.len() - 1, case_name.len() - 1);
    start_phase = start_name.atoi();
    start_name = $sformatf("%0d_%0d", start_mhz, start_phase);
    if (start_phase > 7) start_name = "";
    #1;
    rst_n = 1'b0;
    step_ps = 30.0;

    if (case_name == "stored_1200") begin
      n_value = 24.0; spread = 1'b1; run_us = 45.0;
      pll.reference.step_at_ps = 25.0e6;
      pll.reference.step_ps = 400.0;
      target_hz = n_value * 50.0e6; period_ps = 1.0e12 / target_hz;
      store_calibration(nearest_band(target_hz * 0.9975), 1.0);
    end else if (case_name == "spread_800") begin
      n_value = 16.0; spread = 1'b1; run_us = 75.0;
      target_hz = n_value * 50.0e6; period_ps = 1.0e12 / target_hz;
      store_calibration(nearest_band(target_hz * 0.9975), 1.0);
    end else if (case_name == "tdc_45ps") begin
      n_value = 24.0; spread = 1'b1; run_us = 75.0;
      step_ps = 45.0;
      target_hz = n_value * 50.0e6; period_ps = 1.0e12 / target_hz;
      store_calibration(nearest_band(target_hz * 0.9975), 1.0);
    end else if (case_name == "duty_45_tdc_45ps" || case_name == "duty_55_tdc_45ps") begin
      n_value = 24.0; spread = 1'b1; run_us = 45.0;
      step_ps = 45.0;
      pll.reference.duty = (case_name == "duty_45_tdc_45ps") ? 0.45 : 0.55;
      target_hz = n_value * 50.0e6; period_ps = 1.0e12 / target_hz;
      store_calibration(nearest_band(target_hz * 0.9975), 1.0);
    end else if (case_name == "integer_24" || case_name == "integer_24_low") begin
      n_value = 24.0; spread = 1'b0; run_us = 100.0;
      target_hz = n_value * 50.0e6; period_ps = 1.0e12 / target_hz;
      store_calibration(nearest_band(target_hz), (case_name == "integer_24") ? 1.3 : 0.7);
    end else if (case_name == "search_1200" || case_name == "search_800" || case_name == "search_1200_tdc_45ps"
                 || case_name == "search_1200_tdc_20ps") begin
      n_value = (case_name == "search_800") ? 16.0 : 24.0; spread = 1'b1; run_us = 50.0;
      // the gain preset assumes a 30 ps step, so these two start it 50% high and 33% low
      if (case_name == "search_1200_tdc_45ps") step_ps = 45.0;
      if (case_name == "search_1200_tdc_20ps") step_ps = 20.0;
      target_hz = n_value * 50.0e6; period_ps = 1.0e12 / target_hz;
      store_calibration(nearest_band(target_hz), 1.0);
      cal_stored = 1'b0;
      search_case = 1'b1;
    end else if (case_name == "kdco_counts_low" || case_name == "kdco_counts_high") begin
      // the two gain counts moved one count each towards or away from each other at 0.8 GHz,
      // where their difference is smallest
      n_value = 16.0; spread = 1'b1; run_us = 50.0;
      target_hz = n_value * 50.0e6; period_ps = 1.0e12 / target_hz;
      store_calibration(nearest_band(target_hz), 1.0);
      cal_stored = 1'b0;
      search_case = 1'b1;
      count_shift = (case_name == "kdco_counts_low") ? -1 : 1;
    end else if (case_name == "spread_800_ff" || case_name == "spread_800_ff_late_target") begin
      // the tdc bench's ff step and the over-range timer at ff from +tdc_over_ns. The second case
      // moves the target 1 ns later, so that about 0.6% of the windows in lock pass the timer.
      n_value = 16.0; spread = 1'b1; run_us = 60.0;
      step_ps = 18.8;
      ff_case = 1'b1;
      if (case_name == "spread_800_ff_late_target") begin
        target_ps = 2900.0;
        late_target = 1'b1;
      end
      if (pll.tdc.over_ps != 4000.0) $fatal(1, "logic_bench: case %s needs +tdc_over_ns=4.0", case_name);
      target_hz = n_value * 50.0e6; period_ps = 1.0e12 / target_hz;
      store_calibration(nearest_band(target_hz * 0.9975), 1.0);
    end else if (case_name == "calibration_outside_bands") begin
      // every band slowed to 0.55 of the table, so the fastest tops out at 1.13 GHz
      n_value = 24.0; spread = 1'b0; run_us = 40.0;
      target_hz = n_value * 50.0e6; period_ps = 1.0e12 / target_hz;
      for (int b = 0; b < 16; b++) pll.dco.band_mid_hz[b] *= 0.55;
      store_calibration(nearest_band(target_hz), 1.0);
      cal_stored = 1'b0;
      expect_failure = 1'b1;
    end else if (case_name == "calibration_fails") begin
      n_value = 24.0; spread = 1'b0; run_us = 40.0;
      target_hz = n_value * 50.0e6; period_ps = 1.0e12 / target_hz;
      store_calibration(12, 1.0);
      expect_failure = 1'b1;
    end else if (case_name == "reference_stop_1200" || case_name == "reference_stop_800") begin
      n_value = (case_name == "reference_stop_800") ? 16.0 : 24.0; spread = 1'b1; run_us = 60.0;
      pll.reference.stop_at_ps = 20.0e6;
      pll.reference.stop_for_ps = 5.0e6;
      stop_case = 1'b1;
      target_hz = n_value * 50.0e6; period_ps = 1.0e12 / target_hz;
      store_calibration(nearest_band(target_hz * 0.9975), 1.0);
    end else if (case_name == {"loop_start_", start_name}) begin
      // calibration from reset, the divider then moved to one of eight phases across the
      // reference period
      n_value = start_mhz / 50.0; spread = 1'b1; run_us = 50.0;
      target_hz = n_value * 50.0e6; period_ps = 1.0e12 / target_hz;
      store_calibration(nearest_band(target_hz), 1.0);
      cal_stored = 1'b0;
      search_case = 1'b1;
      loop_start_case = 1'b1;
    end else if ($sscanf(case_name, "acquisition_%d", divider_phase) == 1 && divider_phase >= 0 && divider_phase < 16) begin
      n_value = 24.0; spread = 1'b1; run_us = 40.0;
      // 16 start phases across a division by 24
      pll.divider.count_periods(divider_phase * 3 / 2);
      target_hz = n_value * 50.0e6; period_ps = 1.0e12 / target_hz;
      store_calibration(nearest_band(target_hz * 0.9975), 1.0);
    end else if (case_name == "response") begin
      if (!$value$plusargs("response_n=%f", n_value)) n_value = 24.0;
      spread = 1'b0;
      if (!$value$plusargs("run_us=%f", run_us)) $fatal(1, "logic_bench: response needs +run_us");
      target_hz = n_value * 50.0e6; period_ps = 1.0e12 / target_hz;
      store_calibration(nearest_band(target_hz), 1.0);
      // a loop-gain error is made by storing the oscillator gain that much too low
      if ($value$plusargs("loop_gain=%f", loop_gain)) cal_kdco = $rtoi(chord_kdco(cal_band) / loop_gain + 0.5);
      pll.check_spread_bounds = 1'b0;
    end else begin
      $fatal(1, "logic_bench: unknown case %s", case_name);
    end

    pll.tdc.step_ps = step_ps;
    n_target = $rtoi(n_value * 16777216.0);
    spread_enable = spread;
    $display("case %s: band %0d code %0d gain %.3f kdco %0d Hz target %0d ps (%.4f periods)", case_name,
             cal_band, cal_code, cal_gain / 65536.0, cal_kdco, tdc_target_ps, tdc_target_ps / period_ps);

    #(200000.0);
    rst_n = 1'b1;
    release_ps = $realtime;
    @(negedge ref_clk);
    @(negedge ref_clk);
    checking = 1'b1;
    #(run_us * 1.0e6 - ($realtime - release_ps));

    // end-of-run checks
    if (case_name == "integer_24" || case_name == "integer_24_low") begin
      if (!pll.lock_seen) fail("lock never asserted");
      gain_error = pll.debug_gain / 65536.0 / gain_true - 1.0;
      $display("  gain %.3f, true %.3f (%.1f%%)", pll.debug_gain / 65536.0, gain_true, 100.0 * gain_error);
      if (gain_error > 0.1 || gain_error < -0.1) fail("gain not within 10% of the true steps per period");
    end else if (search_case) begin
      if (!pll.lock_seen) fail("lock never asserted");
      else if (lock_lost || !lock) fail("lock not held");
      else if (pll.lock_ps - release_ps > 30.0e6) fail("lock later than 30 us after reset release");
      kdco_error = pll.result_kdco / chord_kdco(pll.result_band) - 1.0;
      $display("  band %0d (nearest at mid-code %0d), code %0d (table %0d), kdco %0d Hz (chord %.0f, %.2f%%)",
               pll.result_band, nearest_band(target_hz), pll.result_code, code_for(pll.result_band, target_hz),
               pll.result_kdco, chord_kdco(pll.result_band), 100.0 * kdco_error);
      if (pll.result_band != nearest_band(target_hz)) fail("band other than the nearest at mid-code");
      if (kdco_error > 0.1 || kdco_error < -0.1) fail("measured gain not within 10% of the chord");
      $display("  %0d divider loads watched, %0d word changes, nearest change %.2f ns from a load",
               load_check.loads, load_check.changes, load_check.closest_ps / 1000.0);
      if (load_check.loads < 100) fail("fewer than 100 divider loads watched");
      if (load_check.violations != 0) fail("word changed within 1 ns of a divider load edge");
    end else if (case_name == "calibration_outside_bands") begin
      if (pll.lock_seen) fail("lock asserted with the target outside every band");
      if (!cal_fail) fail("cal_fail not raised");
      pll.apb_read(8'h20, status_word);
      $display("  status %h over APB", status_word);
      if (status_word[3:0] !== 4'b1010) fail("status does not read cal_fail and loss of lock without lock");
    end else if (case_name == "calibration_fails") begin
      if (pll.lock_seen) fail("lock asserted although the DAC rails");
    end else if (ff_case) begin
      if (!pll.lock_seen) fail("lock never asserted");
      else if (lock_lost || !lock) fail("lock not held");
      $display("  %0d cycles in lock, %0d over-range readings in lock, %0d acted on in lock, longest window in lock %.3f ns",
               cycles_in_lock, over_in_lock, held_rows, longest_window_ps / 1000.0);
      if (cycles_in_lock < 2000) fail("fewer than 2000 cycles in lock");
      if (held_rows != over_in_lock) fail("over-range readings in lock not all acted on in lock");
      if (!late_target && over_in_lock != 0) fail("over-range reading in lock");
      if (late_target && over_in_lock == 0) fail("no over-range reading in lock to hold");
    end else if (stop_case) begin
      if (!relocked) fail("lock not back within 30 us of the reference's return");
      else if (!lock) fail("lock not held after the reference returned");
    end else begin
      if (!pll.lock_seen) fail("lock never asserted");
      else if (lock_lost || !lock) fail("lock not held");
    end
    if (case_name == "spread_800" && (modulus_seen[15] == 0 || modulus_seen[16] == 0))
      fail("modulus never crossed 15/16");
    if (pll.assertion_failures != 0) begin
      failures += pll.assertion_failures;
      if (why == "") why = pll.first_assertion;
    end

    if (pll.lock_seen) $display("  lock at %.3f us after reset release", (pll.lock_ps - release_ps) / 1.0e6);
    if (failures == 0) $display("case %s: pass", case_name);
    else $display("case %s: FAIL %s", case_name, why);
    $display("case failures: %0d", failures);
    $finish;
  end

  // the sweep that aligns the loop start. The divider's phase is set as the sweep begins, so that
  // the sweep carries it on to the edge where the divisions are ready and the loop would start.
  int  align_cycles;
  real start_error_ps;
  initial begin
    #(1.0);
    wait (search_case);
    @(posedge pll.top.control.calibration_done);
    repeat (2) @(negedge ref_clk);
    load_armed = 1'b1;
    if (loop_start_case) begin
      pll.divider.count_periods(start_phase * pll.divider.held / 8);
      $display("  divider moved to %0d of %0d periods at %.3f us", start_phase * pll.divider.held / 8,
               pll.divider.held, $realtime / 1.0e6);
    end
    wait (pll.top.control.divide_ready);
    @(negedge ref_clk);
    #2 $display("  divisions ready at %.3f us, divider edge %.0f ps after the reference edge", $realtime / 1.0e6,
                pll.time_error_ps);
    align_cycles = 0;
    while (!pll.running) begin
      @(negedge ref_clk);
      #2;
      if (pll.top.control.divide_ready) align_cycles++;
    end
    start_error_ps = pll.time_error_ps;
    $display("  loop started %0d cycles after the divisions, divider edge %.0f ps (%.2f periods) after the reference edge, sign %b over %b",
             align_cycles, start_error_ps, start_error_ps / period_ps, pll.tdc_sign, pll.tdc_over);
    if (pll.tdc_over !== 1'b0) fail("reading over range when the loop started");
    if (start_error_ps <= 0.0 || start_error_ps > 3.75 * period_ps)
      fail("divider edge not within three sweep steps after the reference edge when the loop started");
  end

  // reference stopped for 5 us in lock
  initial begin
    #(1.0);
    wait (stop_case);
    #(20.0e6 - $realtime);
    if (!lock) fail("no lock before the reference stopped");
    #(0.5e6);
    if (lock || !lol) fail("lock not cleared within 0.5 us of the reference stopping");
    $display("  lor %0d mon_clk edges after the last reference toggle", lor_edges);
    if (lor_edges > 16) fail("lor later than 16 mon_clk edges after the last reference toggle");

    // the status read completes without ref_clk
    read_started_ps = $realtime;
    pll.apb_read(8'h20, status_word);
    $display("  status %h read over APB in %.0f ns with the reference stopped", status_word,
             ($realtime - read_started_ps) / 1000.0);
    if (status_word[2:0] !== 3'b110) fail("status read during the stop does not show lor and loss of lock");
    if ($realtime - read_started_ps > 200000.0) fail("status read took longer than 200 ns");

    #(25.0e6 - $realtime);
    while ($realtime < 55.0e6 && !relocked) begin
      @(negedge ref_clk);
      relocked = lock;
    end
    if (relocked) $display("  lock back %.3f us after the reference returned", ($realtime - 25.0e6) / 1.0e6);
  end

  // mon_clk edges from the last change of the reference toggle to lor
  always @(posedge pll.prescaled) if (stop_case && !lor) lor_edges++;
  always @(pll.top.control.ref_toggle) lor_edges = 0;

  // lock stays low from the stop until the loop has run lock_cycles cycles after the return
  int cycles_running = 0;
  always @(negedge ref_clk) if (stop_case && $realtime > 20.5e6) begin
    #2;
    cycles_running = pll.running ? cycles_running + 1 : 0;
    if (lock && (lor || cycles_running < lock_cycles)) fail("lock raised before a complete relock");
  end

  // one mon_clk edge added to or taken from the middle of each gain count. An edge is added
  // as a 1 ns pulse and taken by holding the prescaler back one period.
  task automatic move_count(input int direction);
    if (direction > 0) begin
      pll.divider.prescaled = ~pll.divider.prescaled;
      #(1000.0) pll.divider.prescaled = ~pll.divider.prescaled;
    end else begin
      pll.divider.hold_prescaler(16);
    end
  endtask

  initial begin
    #(1.0);
    wait (count_shift != 0);
    wait (pll.dac_code == 10'd128 && !pll.running);
    repeat (130) @(negedge ref_clk);
    move_count(-count_shift);
    wait (pll.dac_code == 10'd896 && !pll.running);
    repeat (130) @(negedge ref_clk);
    move_count(count_shift);
  end

  // lol must stay high through a calibration that cannot succeed
  always @(negedge ref_clk)
    if (checking && expect_failure) begin
      #2;
      if (!lol) fail("loss of lock released although the DAC rails");
    end

endmodule
