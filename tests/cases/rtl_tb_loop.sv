`timescale 1ps / 1fs

module rtl_tb_loop;

  // case settings
  real    n_mean      = 24.0;
  integer spread      = 0;
  real    step_ps     = 30.0;
  real    gain_error  = 1.0;
  real    kdco_hz     = 250.0e3;
  real    kdco_error  = 1.0;
  integer code_offset = 10;
  real    phase_ps    = 400.0;
  real    c0_periods  = 2.0;
  integer cycles      = 2000;
  integer lock_limit  = 1500;
  integer stop_ref    = 0;
  integer lock_cycles = 64;
  integer bias_wait   = 20;
  integer over_before = 0;
  integer over_after  = 0;

  localparam real T_REF = 20000.0;
  localparam real WINDOW_MAX = 8000.0;
  localparam integer CODE_LOCK = 600;

  logic        ref_clk = 1'b0, rst_n = 1'b1, lor = 1'b0;
  logic [14:0] tdc_state = '0;
  logic [4:0]  tdc_count = '0;
  logic        tdc_sign = 1'b0, tdc_over = 1'b0;
  logic [3:0]  band;
  logic [9:0]  dac_code;
  logic [4:0]  modulus;
  logic        byp, lock, lol;
  logic signed [10:0] debug_code;
  logic        debug_code_valid;
  logic signed [31:0] debug_e_q;
  logic signed [23:0] debug_phi;
  logic [23:0] debug_gain;
  logic [9:0]  debug_phase;

  logic [28:0] n_target;
  logic [23:0] cal_gain, cal_kdco;
  logic [15:0] cal_c0;

  logic        cal_fail, running, spread_active, ref_toggle;
  logic [1:0]  triangle_quarter;
  logic [2:0]  mon_increment;
  logic [3:0]  result_band;
  logic [9:0]  result_code;
  logic [23:0] result_gain, result_kdco;

  devspread_ctrl dut (
    .ref_clk, .rst_n, .restart(1'b0), .tdc_state, .tdc_count, .tdc_sign, .tdc_over,
    .mon_gray(6'd0), .lor_async(lor),
    .n_target, .spread_enable(spread != 0), .cal_stored(1'b1),
    .cal_band(4'd9), .cal_code(10'(CODE_LOCK - code_offset)),
    .cal_gain, .cal_gain_settled(1'b0), .cal_kdco, .cal_c0, .lock_cycles(10'(lock_cycles)), .bias_wait_cycles(16'(bias_wait)),
    .band, .dac_code, .modulus, .byp, .lock, .lol,
    .cal_fail, .running, .triangle_quarter, .spread_active, .ref_toggle, .mon_increment,
    .result_band, .result_code, .result_gain, .result_kdco,
    .debug_code, .debug_code_valid, .debug_e_q, .debug_phi, .debug_gain, .debug_phase
  );

  // oscillator, locked at CODE_LOCK for the mean N
  real f_lock, period;
  logic dco = 1'b0;
  always @(dac_code) period = 1.0e12 / (f_lock + kdco_hz * ($itor(dac_code) - CODE_LOCK));
  always begin
    #(period / 2.0) dco = ~dco;
  end

  // divider with the modulus held from its own output edge
  integer count = 0, held = 24;
  real    t_div = 0.0;
  integer div_edges = 0;
  always @(posedge dco) begin
    count = count + 1;
    if (count >= held) begin
      count = 0;
      held = ($isunknown(modulus) || modulus < 8) ? 8 : modulus;
      t_div = $realtime;
      div_edges = div_edges + 1;
    end
  end

  // reference with an optional phase step and an optional stop
  real t_ref = 0.0;
  integer ref_edges = 0;
  initial begin
    #(T_REF / 2.0);
    forever begin
      if (stop_ref != 0 && ref_edges == stop_ref) #(5.0e6);
      ref_clk = 1'b1;
      t_ref = $realtime;
      ref_edges = ref_edges + 1;
      #(T_REF / 2.0) ref_clk = 1'b0;
      #(T_REF / 2.0);
    end
  end

  // gated ring: runs only inside the window, at most WINDOW_MAX
  real ring_time = 0.0;
  real time_error;
  task automatic present(input integer phase);
    integer fine, unstable, base, start;
    fine = phase % 30;
    tdc_count = 5'((phase / 30) % 32);
    unstable = (fine < 15) ? (fine + 1) % 15 : (fine - 14) % 15;
    start = (15 - unstable) % 15;
    base = ((fine < 15) ? 1 : 0) ^ (start & 1);
    for (int i = 0; i < 15; i++) tdc_state[(unstable + i) % 15] = 1'(base ^ (i & 1));
  endtask

  // an over-range reading forced at one reference edge in pull-in and at one a set number of
  // edges after lock, as the timer would stop a window
  integer lock_edge = -1;
  bit     forcing, capture_pending = 1'b0;

  // pair each reference edge with the divider edge nearest to it
  always @(posedge ref_clk) begin
    #(T_REF / 4.0);
    if (t_div > t_ref - T_REF / 2.0) time_error = t_div - t_ref;
    else time_error = 1.0e9;
    if (time_error > T_REF / 4.0) time_error = (t_div + T_REF) - t_ref;
    if (lock && lock_edge < 0) lock_edge = ref_edges;
    forcing = (over_before > 0 && ref_edges == over_before)
              || (over_after > 0 && lock_edge > 0 && ref_edges == lock_edge + over_after);
    if (forcing) capture_pending = 1'b1;
    tdc_sign = time_error >= 0.0;
    tdc_over = forcing || (time_error > WINDOW_MAX) || (time_error < -WINDOW_MAX);
    ring_time = ring_time + ((tdc_over) ? WINDOW_MAX : (time_error >= 0.0 ? time_error : -time_error));
    present($rtoi($floor(ring_time / step_ps)) % 960);
  end

  // the DAC code's move at the edge that acts on a forced reading, with lock as it was then
  integer negedges = 0, capture_edge = -1, pull_in_step = 9999, held_step = 9999;
  logic [9:0] code_at_capture;
  logic       lock_at_capture;
  always @(negedge ref_clk) begin
    #1;
    negedges = negedges + 1;
    if (capture_pending) begin
      capture_pending = 1'b0;
      capture_edge = negedges;
      code_at_capture = dac_code;
      lock_at_capture = lock;
    end else if (capture_edge > 0 && negedges == capture_edge + 1) begin
      if (lock_at_capture) held_step = $signed({1'b0, dac_code}) - $signed({1'b0, code_at_capture});
      else pull_in_step = $signed({1'b0, dac_code}) - $signed({1'b0, code_at_capture});
      capture_edge = -1;
    end
  end

  // checks
  integer failures = 0, row = 0, lock_cycle = -1, lol_after_lock = 0, rail_after_lock = 0;
  integer modulus_low = 31, modulus_high = 0, released = 0;

  // loss of reference as a watchdog would flag it, 0.5 us into a 5 us stop
  integer returned_row = -1, relock_row = -1, dropped = -1;
  initial begin
    void'($value$plusargs("stop_ref=%d", stop_ref));
    if (stop_ref > 0) begin
      wait (ref_edges == stop_ref);
      #(T_REF + 500000.0) lor = 1'b1;
      wait (ref_edges == stop_ref + 1);
      #(T_REF) lor = 1'b0;
      returned_row = row;
      // lor reaches the loop through two flops, so lock falls only once the reference is back
      dropped = 0;
      repeat (8) @(negedge ref_clk) if (lock == 1'b0 && lol == 1'b1) dropped = 1;
    end
  end
  real cancelled, sum_c, sum_c2, sum_phi2, n_rows, t_out, f_now, f_max, f_min;
  initial begin
    sum_c = 0; sum_c2 = 0; sum_phi2 = 0; n_rows = 0; f_max = 0; f_min = 1.0e12;
  end

  integer trace = 0;
  always @(negedge ref_clk) begin
    row = row + 1;
    if (trace != 0) $display("ROW %0d err_ps %0.1f sign %0d over %0d code %0d valid %0d e_q %0.4f phi %0.4f dac %0d mod %0d g %0.3f lock %0d lol %0d",
                             row, time_error, tdc_sign, tdc_over, debug_code, debug_code_valid,
                             $itor(debug_e_q) / 16777216.0, $itor(debug_phi) / 65536.0,
                             dac_code, modulus, $itor(debug_gain) / 65536.0, lock, lol);
    f_now = 1.0e12 / period;
    if (lock && lock_cycle < 0) lock_cycle = row;
    // the reset value 16 stands until the synchroniser releases the logic, three falling edges after
    // rst_n, and one edge more while the modulator's N register takes the configured N
    if (rst_n) released = released + 1;
    if (released > 4 && modulus < modulus_low) modulus_low = modulus;
    if (released > 4 && modulus > modulus_high) modulus_high = modulus;
    if (lock_cycle >= 0 && lol && stop_ref == 0) lol_after_lock = lol_after_lock + 1;
    if (returned_row > 0 && dropped == 1 && lock && relock_row < 0) relock_row = row;
    if (lock_cycle >= 0 && (dac_code == 0 || dac_code == 1023)) rail_after_lock = rail_after_lock + 1;
    if (row > cycles - 512 && debug_code_valid) begin
      cancelled = $itor(debug_code) * step_ps - $itor(debug_e_q) / 16777216.0 * t_out;
      sum_c = sum_c + cancelled;
      sum_c2 = sum_c2 + cancelled * cancelled;
      sum_phi2 = sum_phi2 + ($itor(debug_phi) / 65536.0) ** 2;
      n_rows = n_rows + 1;
    end
    if (row > cycles - 1600) begin
      if (f_now > f_max) f_max = f_now;
      if (f_now < f_min) f_min = f_now;
    end
  end

  task automatic check(input string name, input logic ok, input real value);
    $display("%s %s %g", ok ? "PASS" : "FAIL", name, value);
    if (!ok) failures = failures + 1;
  endtask

  real g_true, rms_c, rms_phi, depth;
  initial begin
    void'($value$plusargs("n=%f", n_mean));
    void'($value$plusargs("spread=%d", spread));
    void'($value$plusargs("step_ps=%f", step_ps));
    void'($value$plusargs("gain_error=%f", gain_error));
    void'($value$plusargs("kdco_hz=%f", kdco_hz));
    void'($value$plusargs("kdco_error=%f", kdco_error));
    void'($value$plusargs("code_offset=%d", code_offset));
    void'($value$plusargs("phase_ps=%f", phase_ps));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("lock_limit=%d", lock_limit));
    void'($value$plusargs("trace=%d", trace));
    void'($value$plusargs("lock_cycles=%d", lock_cycles));
    void'($value$plusargs("bias_wait=%d", bias_wait));
    void'($value$plusargs("over_before=%d", over_before));
    void'($value$plusargs("over_after=%d", over_after));

    f_lock   = n_mean * 1.0e12 / T_REF;
    period   = 1.0e12 / (f_lock - kdco_hz * code_offset);
    t_out    = 1.0e12 / f_lock;
    g_true   = t_out / step_ps;
    n_target = 29'($rtoi(n_mean * 16777216.0 + 0.5));
    cal_gain = 24'($rtoi(g_true * gain_error * 65536.0 + 0.5));
    cal_kdco = 24'($rtoi(kdco_hz * kdco_error + 0.5));
    cal_c0   = 16'($rtoi(c0_periods * 4096.0 + 0.5));
    held     = $rtoi(n_mean);
    count    = held - 1 - $rtoi(phase_ps / t_out);

    #1 rst_n = 1'b0;
    #(5 * T_REF) rst_n = 1'b1;
    #(cycles * T_REF);

    rms_c   = $sqrt(sum_c2 / n_rows - (sum_c / n_rows) ** 2);
    rms_phi = $sqrt(sum_phi2 / n_rows);
    depth   = (f_max - f_min) / f_max * 100.0;
    $display("INFO g_true %g g_final %g lock_cycle %0d mean_cancelled_ps %g depth_pct %g",
             g_true, $itor(debug_gain) / 65536.0, lock_cycle, sum_c / n_rows, depth);
    check("lock_cycle", lock_cycle > 0 && lock_cycle < lock_limit, lock_cycle);
    check("lol_after_lock", lol_after_lock == 0, lol_after_lock);
    check("modulus_low", modulus_low >= $rtoi(n_mean * 0.995) - 2, modulus_low);
    check("modulus_high", modulus_high <= $rtoi(n_mean) + 2, modulus_high);
    check("rail_after_lock", rail_after_lock == 0, rail_after_lock);
    check("cancelled_rms_ps", rms_c < step_ps, rms_c);
    check("phi_rms_periods", rms_phi < 0.1, rms_phi);
    check("gain_error_pct", $abs($itor(debug_gain) / 65536.0 / g_true - 1.0) < 0.05,
          ($itor(debug_gain) / 65536.0 / g_true - 1.0) * 100.0);
    if (spread != 0) check("depth_pct", depth > 0.45 && depth < 0.55, depth);
    // four periods enter as about K2 (1 - a) (Kf + 1) 4 = 57 codes, a held reading as none
    if (over_before > 0) check("pull_in_over_step", pull_in_step != 9999 && (pull_in_step > 30 || pull_in_step < -30),
                               pull_in_step);
    if (over_after > 0) check("lock_over_step", held_step == 0, held_step);
    if (stop_ref > 0) begin
      check("lock_dropped_after_return", dropped == 1, dropped);
      check("relock_cycles", relock_row > returned_row && relock_row - returned_row < lock_limit,
            relock_row - returned_row);
    end
    $display("failures %0d", failures);
    $finish;
  end

endmodule
