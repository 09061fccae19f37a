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
  input  logic [15:0] tdc_target_ps,
  input  logic [9:0]  lock_cycles,
  input  logic [15:0] bias_wait_cycles,
  output logic        ref_clk,
  output logic        lock,
  output logic        lol,
  output logic        lor,
  output logic        cal_fail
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
  logic        divided;
  logic        prescaled;
  real         frequency_hz;
  real         anchor_phase;
  real         anchor_ps;
  real         supply_shift = 0.0;
  real         reference_offset_ps;
  logic        running, spread_active;
  logic [3:0]  result_band;
  logic [9:0]  result_code;
  logic [23:0] result_gain, result_kdco;

  // host side of the register block
  logic        pclk = 1'b0;
  logic        presetn = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready;
  logic        pslverr;
  real         pclk_half_ps;

  reference_source reference (.clock(ref_clk), .offset_ps(reference_offset_ps));

  devspread_top top (
    .ref_clk, .mon_clk(prescaled), .rst_n,
    .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .tdc_state, .tdc_count, .tdc_sign, .tdc_over,
    .band, .dac_code, .modulus, .byp, .lock, .lol, .lor
  );

  // the loop's internal rows, for the checks and the trace
  assign debug_code       = top.control.debug_code;
  assign debug_code_valid = top.control.debug_code_valid;
  assign debug_e_q        = top.control.debug_e_q;
  assign debug_phi        = top.control.debug_phi;
  assign debug_gain       = top.control.debug_gain;
  assign debug_phase      = top.control.debug_phase;
  assign cal_fail         = top.control.cal_fail;
  assign running          = top.control.running;
  assign spread_active    = top.control.spread_active;
  assign result_band      = top.control.result_band;
  assign result_code      = top.control.result_code;
  assign result_gain      = top.control.result_gain;
  assign result_kdco      = top.control.result_kdco;

  // apb host
  localparam logic [7:0] CONTROL = 8'h00, N_TARGET = 8'h04, CAL_BAND_CODE = 8'h08, CAL_GAIN = 8'h0c,
                         CAL_KDCO = 8'h10, TDC_TARGET = 8'h14, LOCK_CYCLES = 8'h18, BIAS_WAIT_CYCLES = 8'h1c;
  localparam logic [7:0] STATUS = 8'h20;

  bit   cal_gain_settled = 1'b0;
  int   apb_errors = 0;
  bit   bus_taken = 1'b0;

  initial begin
    if (!$value$plusargs("pclk_half_ps=%f", pclk_half_ps)) pclk_half_ps = 5000.0;
    forever #(pclk_half_ps) pclk = ~pclk;
  end

  initial #(2.0 * pclk_half_ps) presetn = 1'b1;

  task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
    wait (!bus_taken);
    bus_taken = 1'b1;
    @(posedge pclk);
    #1 psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
    @(posedge pclk);
    #1 penable = 1'b1;
    @(posedge pclk);
    while (!pready) @(posedge pclk);
    if (pslverr) apb_errors++;
    #1 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    bus_taken = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
    wait (!bus_taken);
    bus_taken = 1'b1;
    @(posedge pclk);
    #1 psel = 1'b1; pwrite = 1'b0; paddr = address;
    @(posedge pclk);
    #1 penable = 1'b1;
    @(posedge pclk);
    while (!pready) @(posedge pclk);
    data = prdata;
    if (pslverr) apb_errors++;
    #1 psel = 1'b0; penable = 1'b0;
    bus_taken = 1'b0;
  endtask

  // the configuration ports are written to the registers and applied
  task automatic configure;
    apb_write(N_TARGET, {3'd0, n_target});
    apb_write(CAL_BAND_CODE, {12'd0, cal_band, 6'd0, cal_code});
    apb_write(CAL_GAIN, {7'd0, cal_gain_settled, cal_gain});
    apb_write(CAL_KDCO, {8'd0, cal_kdco});
    apb_write(TDC_TARGET, {16'd0, tdc_target_ps});
    apb_write(LOCK_CYCLES, {22'd0, lock_cycles});
    apb_write(BIAS_WAIT_CYCLES, {16'd0, bias_wait_cycles});
    apb_write(CONTROL, {29'd0, cal_stored, spread_enable, 1'b1});
  endtask

  // written while reset is held, so the apply lands a few cycles after the release; a restart
  // applies the ports again
  initial begin
    #(5000.0);
    configure();
  end
  always @(posedge restart) configure();

  tdc_model tdc (
    .reference(ref_clk), .divided,
    .state(tdc_state), .count(tdc_count), .sign(tdc_sign), .over(tdc_over)
  );

  oscillator_model dco (.band, .code(dac_code), .supply_shift, .frequency_hz, .anchor_phase, .anchor_ps);

  divider_model divider (.frequency_hz, .anchor_phase, .anchor_ps, .modulus, .divided, .prescaled);

  // edge times and the time error of each reference cycle
  real reference_edge_ps = 0.0;
  real divided_edge_ps = -1.0e9;
  real time_error_ps = 0.0;
  longint cycles = 0;
  longint edges_at_divided = 0;
  longint periods_in_cycle = 0;
  real edge_before_reference_ps = 0.0;
  longint edges_at_reference = 0;

  // oscillator edges are counted from its phase
  always @(posedge ref_clk) begin
    reference_edge_ps = $realtime;
    edges_at_reference = dco.edges_at($realtime);
    edge_before_reference_ps = dco.last_edge_ps($realtime);
    cycles++;
  end

  always @(posedge divided) begin
    divided_edge_ps = $realtime;
    periods_in_cycle = dco.edges_at($realtime) - edges_at_divided;
    edges_at_divided += periods_in_cycle;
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
    cancelled_ps = previous_error_ps - debug_e_q / 16777216.0 * output_period_ps - tdc_target_ps;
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
