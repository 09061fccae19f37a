`timescale 1ps/1fs

module model_bench;

  logic        rst_n = 1'b0;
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

  pll_model pll (
    .rst_n, .restart, .n_target, .spread_enable, .cal_stored,
    .cal_band, .cal_code, .cal_gain, .cal_kdco, .tdc_target_ps,
    .lock_cycles, .bias_wait_cycles,
    .ref_clk, .lock, .lol
  );

  real    n_value;
  int     spread;
  int     band;
  int     code;
  real    kdco_hz;
  real    gain;
  real    target_ps;
  real    lock_limit_us;
  int     settle_cycles;
  int     measure_cycles;
  string  tone_file;
  real    tone_hz [$];
  real    tone_ps [$];
  real    period_ps;
  int     fd;
  int     fields;
  real    hz;
  real    amplitude;
  longint first;
  longint last;
  real    previous_offset;
  real    drift_pct;
  real    drift_us;
  real    drift_hold_us;
  real    drift_start_ps;
  real    drift_share;
  int     stored_flag;
  int     lock_only;
  real    release_ps = -1.0;
  real    lock_flag_ps = -1.0;

  always @(posedge lock) if (lock_flag_ps < 0.0 && release_ps >= 0.0) lock_flag_ps = $realtime;

  // phase at loop start, from the first time error the loop acts on
  always @(posedge pll.running) begin
    @(negedge ref_clk);
    #3;
    $display("model_bench: loop start at cycle %0d, divider edge %.1f ps from the reference", pll.cycles,
             pll.time_error_ps);
  end

  // depth: the monitor's quarter window through the registers, and for each cycle the triangle's
  // quarter and the oscillator edges counted at the reference edge
  int          depth_mode;
  real         depth_limit_us;
  string       depth_file;
  int          depth_log = 0;
  logic [31:0] quarter_word [4];

  // spur: the oscillator's phase at each reference edge over a record after lock
  int          spur_mode;
  int          spur_settle_cycles;
  int          spur_cycles;
  string       phase_file;
  int          phase_log = 0;

  always @(posedge ref_clk) if (phase_log != 0) begin
    #1;
    $fwrite(phase_log, "%0d %.6f %.9f\n", pll.cycles, pll.reference_edge_ps, pll.dco.phase_at(pll.reference_edge_ps));
  end

  always @(negedge ref_clk) if (depth_log != 0) begin
    #3;
    $fwrite(depth_log, "%0d %0d %b %0d %b\n", pll.cycles, pll.top.triangle_quarter, pll.top.spread_active,
            pll.edges_at_reference, pll.top.quarter_valid);
  end

  task automatic need_real(input string name, output real value);
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "model_bench: no +%s given", name);
  endtask

  task automatic need_int(input string name, output int value);
    if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "model_bench: no +%s given", name);
  endtask

  task automatic cycles(input longint count);
    repeat (count) @(posedge ref_clk);
  endtask

  initial begin
    need_real("n", n_value);
    need_int("spread", spread);
    need_int("band", band);
    need_int("code", code);
    need_real("kdco_hz", kdco_hz);
    need_real("gain", gain);
    need_real("tdc_target_ps", target_ps);
    need_real("lock_limit_us", lock_limit_us);
    need_int("settle_cycles", settle_cycles);
    need_int("measure_cycles", measure_cycles);
    if ($value$plusargs("cal_stored=%d", stored_flag)) cal_stored = stored_flag != 0;
    if (!$value$plusargs("lock_only=%d", lock_only)) lock_only = 0;
    if (!$value$plusargs("depth=%d", depth_mode)) depth_mode = 0;
    if (depth_mode != 0) begin
      need_real("depth_limit_us", depth_limit_us);
      if (!$value$plusargs("depth_log=%s", depth_file)) $fatal(1, "model_bench: no +depth_log given");
      depth_log = $fopen(depth_file, "w");
      if (depth_log == 0) $fatal(1, "model_bench: cannot write %s", depth_file);
      $fwrite(depth_log, "cycle quarter spread_active edges quarter_valid\n");
      lock_only = 1;
    end
    if (!$value$plusargs("spur=%d", spur_mode)) spur_mode = 0;
    if (spur_mode != 0) begin
      need_int("spur_settle_cycles", spur_settle_cycles);
      need_int("spur_cycles", spur_cycles);
      if (spur_settle_cycles < 0 || spur_cycles < 16) $fatal(1, "model_bench: spur record out of range");
      if (!$value$plusargs("phase_log=%s", phase_file)) $fatal(1, "model_bench: no +phase_log given");
      lock_only = 1;
    end
    if (!$value$plusargs("drift_pct=%f", drift_pct)) begin
      drift_pct = 0.0;
      tone_file = "";
      if (lock_only == 0 && !$value$plusargs("tones=%s", tone_file)) $fatal(1, "model_bench: no +tones given");
    end else begin
      need_real("drift_us", drift_us);
      need_real("drift_hold_us", drift_hold_us);
      if (drift_us <= 0.0 || drift_hold_us < 0.0) $fatal(1, "model_bench: drift times out of range");
      tone_file = "";
    end
    if (band < 0 || band > 15 || code < 0 || code > 1023 || kdco_hz < 1.0 || gain <= 0.0)
      $fatal(1, "model_bench: stored calibration out of range");
    if (target_ps < 1.0 || target_ps > 65535.0) $fatal(1, "model_bench: tdc target out of range");

    // one tone a line: frequency in Hz, reference phase amplitude in ps
    if (tone_file != "") begin
      fd = $fopen(tone_file, "r");
      if (fd == 0) $fatal(1, "model_bench: cannot open %s", tone_file);
      forever begin
        fields = $fscanf(fd, "%f %f\n", hz, amplitude);
        if (fields < 0) break;
        if (fields != 2 || hz <= 0.0 || amplitude <= 0.0) $fatal(1, "model_bench: unreadable line in %s", tone_file);
        tone_hz.push_back(hz);
        tone_ps.push_back(amplitude);
      end
      $fclose(fd);
      if (tone_hz.size() == 0) $fatal(1, "model_bench: %s holds no tone", tone_file);
    end

    n_target = $rtoi(n_value * 16777216.0);
    spread_enable = spread != 0;
    cal_band = band[3:0];
    cal_code = code[9:0];
    cal_kdco = $rtoi(kdco_hz);
    cal_gain = $rtoi(gain * 65536.0 + 0.5);
    tdc_target_ps = 16'($rtoi(target_ps + 0.5));
    // the tones move the mean frequency beyond the spread bounds on purpose
    pll.check_spread_bounds = tone_file == "";

    #200000.0;
    period_ps = pll.reference.period_ps;
    rst_n = 1'b1;
    release_ps = $realtime;
    $display("model_bench: reset released at %.1f ps, stored calibration %0d", release_ps, cal_stored);
    while (!lock && $realtime < lock_limit_us * 1.0e6) @(posedge ref_clk);
    if (!lock) begin
      $display("model_bench: no lock within %.1f us", lock_limit_us);
      $finish;
    end
    $display("model_bench: lock at cycle %0d", pll.cycles);
    $display("model_bench: lock flag at %.1f ps, band %0d, cal_fail %b", lock_flag_ps, pll.band, pll.cal_fail);
    $display("model_bench: calibration band %0d code %0d kdco %0d gain %0d", pll.result_band, pll.result_code,
             pll.result_kdco, pll.result_gain);

    // the first quarter window that the monitor completes, read as the host reads it
    if (depth_mode != 0) begin
      while (!pll.top.quarter_valid && $realtime < depth_limit_us * 1.0e6) @(posedge ref_clk);
      if (!pll.top.quarter_valid) begin
        $display("model_bench: no quarter reading within %.1f us", depth_limit_us);
        $finish;
      end
      cycles(16);
      pll.apb_read(8'h34, quarter_word[0]);
      pll.apb_read(8'h38, quarter_word[1]);
      pll.apb_read(8'h3c, quarter_word[2]);
      pll.apb_read(8'h40, quarter_word[3]);
      $display("depth: quarters %0d %0d %0d %0d valid %b%b%b%b at cycle %0d",
               quarter_word[0][19:0], quarter_word[1][19:0], quarter_word[2][19:0], quarter_word[3][19:0],
               quarter_word[0][31], quarter_word[1][31], quarter_word[2][31], quarter_word[3][31], pll.cycles);
      $fclose(depth_log);
      depth_log = 0;
    end

    // phase record for the spur, from the reference edge after the settling cycles
    if (spur_mode != 0) begin
      cycles(spur_settle_cycles);
      #5;
      phase_log = $fopen(phase_file, "w");
      if (phase_log == 0) $fatal(1, "model_bench: cannot write %s", phase_file);
      $fwrite(phase_log, "cycle reference_ps phase\n");
      $display("spur: record from cycle %0d", pll.cycles + 1);
      cycles(spur_cycles);
      #2;
      $fclose(phase_log);
      phase_log = 0;
      $display("spur: record to cycle %0d", pll.cycles);
    end

    // supply drift: the fitted shift in a straight ramp over drift_us, then held
    if (tone_file == "" && lock_only == 0) begin
      cycles(settle_cycles);
      drift_start_ps = $realtime;
      $display("drift: %.4f%% over %.3f us from cycle %0d", drift_pct, drift_us, pll.cycles);
      do begin
        @(posedge ref_clk);
        drift_share = ($realtime - drift_start_ps) / (drift_us * 1.0e6);
        if (drift_share > 1.0) drift_share = 1.0;
        pll.supply_shift = drift_pct / 100.0 * drift_share;
      end while (drift_share < 1.0);
      $display("drift: reached at cycle %0d", pll.cycles);
      while ($realtime - drift_start_ps < (drift_us + drift_hold_us) * 1.0e6) @(posedge ref_clk);
      // the trace row of this cycle is written after the falling edge
      @(negedge ref_clk);
      #10;
      $display("drift: held to cycle %0d", pll.cycles);
    end

    // a tone starts at a reference edge with zero phase, and the next one waits for a
    // zero crossing of the last, so the reference never takes a phase step
    foreach (tone_hz[k]) begin
      pll.reference.modulation_at_ps = ($floor(($realtime - pll.reference.delay_ps) / period_ps) + 1.5) * period_ps
                                     + pll.reference.delay_ps;
      pll.reference.modulation_hz = tone_hz[k];
      pll.reference.modulation_ps = tone_ps[k];
      cycles(2 + settle_cycles);
      first = pll.cycles;
      cycles(measure_cycles);
      last = pll.cycles;
      $display("tone %0d: %.6e Hz %.4f ps cycles %0d to %0d lock %b", k, tone_hz[k], tone_ps[k], first, last, lock);
      previous_offset = pll.reference_offset_ps;
      forever begin
        @(posedge ref_clk);
        if ((previous_offset <= 0.0) != (pll.reference_offset_ps <= 0.0)) break;
        previous_offset = pll.reference_offset_ps;
      end
      pll.reference.modulation_ps = 0.0;
    end

    $display("model_bench: assertions %0d %s", pll.assertion_failures, pll.first_assertion);
    $display("model_bench: done");
    $finish;
  end

endmodule
