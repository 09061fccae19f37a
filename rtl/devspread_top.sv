module devspread_top (
  input  logic        ref_clk,
  input  logic        mon_clk,
  input  logic        rst_n,

  // apb
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  // tdc readout
  input  logic [14:0] tdc_state,
  input  logic [4:0]  tdc_count,
  input  logic        tdc_sign,
  input  logic        tdc_over,

  // oscillator and divider
  output logic [3:0]  band,
  output logic [9:0]  dac_code,
  output logic [4:0]  modulus,
  output logic        byp,

  // status pins
  output logic        lock,
  output logic        lol,
  output logic        lor
);

  // N lowered by 17/25600 while spread is on, so the prescaler phase walks through 17 counts in
  // a quarter window and the monitor resolves the depth
  localparam logic [28:0] SPREAD_OFFSET = 29'd11141;

  logic        restart, cal_stored, spread_enable, cal_gain_settled;
  logic [28:0] n_target, n_loop;
  logic [3:0]  cal_band;
  logic [9:0]  cal_code, lock_cycles;
  logic [23:0] cal_gain, cal_kdco;
  logic [15:0] cal_c0, bias_wait_cycles;
  assign n_loop = spread_enable ? n_target - SPREAD_OFFSET : n_target;

  logic        loop_lock, loop_lol, cal_fail, running, spread_active, ref_toggle;
  logic [1:0]  triangle_quarter;
  logic [2:0]  mon_increment;
  logic [5:0]  mon_gray;
  logic [3:0]  result_band;
  logic [9:0]  result_code;
  logic [23:0] result_gain, result_kdco;
  logic signed [10:0] debug_code;
  logic        debug_code_valid;
  logic signed [31:0] debug_e_q;
  logic signed [23:0] debug_phi;
  logic [23:0] debug_gain;
  logic [9:0]  debug_phase;

  devspread_ctrl control (
    .ref_clk, .rst_n, .restart,
    .tdc_state, .tdc_count, .tdc_sign, .tdc_over,
    .mon_gray, .lor_async(lor),
    .n_target(n_loop), .spread_enable, .cal_stored, .cal_band, .cal_code, .cal_gain, .cal_gain_settled,
    .cal_kdco, .cal_c0, .lock_cycles, .bias_wait_cycles,
    .band, .dac_code, .modulus, .byp, .lock(loop_lock), .lol(loop_lol),
    .cal_fail, .running, .triangle_quarter, .spread_active, .ref_toggle, .mon_increment,
    .result_band, .result_code, .result_gain, .result_kdco,
    .debug_code, .debug_code_valid, .debug_e_q, .debug_phi, .debug_gain, .debug_phase
  );

  // monitor domain
  mon_counter counter (.mon_clk, .rst_n, .mon_gray);
  lor_watchdog watchdog (.mon_clk, .rst_n, .ref_toggle, .lor);

  // the reference-domain flags are frozen while the reference is missing, so the pins are
  // forced from the watchdog without a clock
  assign lock = loop_lock && !lor;
  assign lol  = loop_lol || lor;

  logic [14:0]      frequency_count;
  logic             frequency_valid, quarter_valid, phi_stats_valid;
  logic [3:0][19:0] quarter_count;
  logic [23:0]      phi_mean, phi_peak;

  monitor readings (
    .ref_clk, .rst_n,
    .mon_increment, .running, .spread_active, .triangle_quarter, .phi(debug_phi), .phi_valid(debug_code_valid),
    .frequency_count, .frequency_valid, .quarter_count, .quarter_valid, .phi_mean, .phi_peak, .phi_stats_valid
  );

  regs registers (
    .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .ref_clk, .rst_n, .restart, .cal_stored, .spread_enable, .n_target, .cal_band, .cal_code, .cal_gain,
    .cal_gain_settled, .cal_kdco, .cal_c0, .lock_cycles, .bias_wait_cycles,
    .lock, .lol, .lor, .cal_fail, .running,
    .result_band, .result_code, .result_gain, .result_kdco,
    .frequency_count, .frequency_valid, .quarter_count, .quarter_valid, .phi_mean, .phi_peak, .phi_stats_valid
  );

endmodule
