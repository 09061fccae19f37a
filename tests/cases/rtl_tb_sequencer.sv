`timescale 1ns / 1ps

module rtl_tb_sequencer;

  logic        ref_clk = 1'b1, rst_n = 1'b0, mon_clk = 1'b0;
  logic [5:0]  mon_gray;
  logic [28:0] n_target;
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

  logic [14:0] tdc_state;
  logic [4:0]  tdc_count;
  logic        tdc_sign, tdc_over, divided = 1'b0;

  devspread_ctrl dut (
    .ref_clk, .rst_n, .restart(1'b0),
    .tdc_state, .tdc_count, .tdc_sign, .tdc_over,
    .mon_gray, .lor_async(1'b0),
    .n_target, .spread_enable(1'b0), .cal_stored(1'b0),
    .cal_band(4'd5), .cal_code(10'd526), .cal_gain(24'd1820445), .cal_gain_settled(1'b0), .cal_kdco(24'd418892),
    .cal_c0(16'd9830), .lock_cycles(10'd64), .bias_wait_cycles(16'd0),
    .band, .dac_code, .modulus, .byp, .lock, .lol,
    .cal_fail, .running, .triangle_quarter, .spread_active, .ref_toggle, .mon_increment,
    .result_band, .result_code, .result_gain, .result_kdco,
    .debug_code, .debug_code_valid, .debug_e_q, .debug_phi, .debug_gain, .debug_phase
  );

  mon_counter counter (.mon_clk, .rst_n, .mon_gray);

  // the project's TDC model, 30 ps step and 8 ns over-range time unless plusargs say otherwise
  tdc_model tdc (.reference(ref_clk), .divided, .state(tdc_state), .count(tdc_count), .sign(tdc_sign), .over(tdc_over));

  // the modulator's copy without the hold, whose error and word the device's must follow
  logic [4:0]  free_modulus;
  logic signed [27:0] free_error;
  logic signed [31:0] free_target_next;
  mash2 free_modulator (
    .clk(ref_clk), .rst_n(dut.reset_n), .n_value(dut.n_value), .excite(dut.excite), .hold(1'b0), .c0(dut.held_c0),
    .modulus(free_modulus), .error(free_error), .target_next(free_target_next)
  );

  always #10 ref_clk = ~ref_clk;

  // linear oscillator: mid-code 1.6 GHz less 60 MHz a band, slope in Hz per LSB, all scaled
  real scale = 1.0;
  real slope_hz = 200.0e3;

  function automatic real frequency(input logic [3:0] b, input logic [9:0] c);
    return scale * (1.6e9 - 60.0e6 * b + slope_hz * (real'(c) - 512.0));
  endfunction

  always begin
    #(8.0e9 / frequency(band, dac_code));
    mon_clk = ~mon_clk;
  end

  // divider: the word present at a rising edge is counted to the next, at the frequency of
  // that moment. A bench may restart the count so that the next edge comes after a set time.
  real    next_divided_ns = 45.0;
  real    last_divided_ns = -1.0e9;
  logic [4:0] loaded;
  event   moved;
  initial begin
    #(next_divided_ns);
    forever begin
      fork
        #((next_divided_ns > $realtime) ? next_divided_ns - $realtime : 0.0);
        @(moved);
      join_any
      disable fork;
      if ($realtime > next_divided_ns - 0.002) begin
        divided = 1'b1;
        last_divided_ns = $realtime;
        loaded = (modulus < 5'd8) ? 5'd8 : modulus;
        next_divided_ns = $realtime + loaded * 1.0e9 / frequency(band, dac_code);
        #(0.5 * loaded * 1.0e9 / frequency(band, dac_code)) divided = 1'b0;
      end
    end
  end

  // word changes from the first held word on, against the divider's rising edges
  real    last_change_ns = -1.0e9;
  integer near_loads = 0, armed = 0, error_mismatches = 0, word_mismatches = 0;
  integer held_low = 99, held_high = 0;
  always @(modulus) if (armed > 1) begin
    last_change_ns = $realtime;
    if ($realtime - last_divided_ns < 1.0) begin
      near_loads++;
      $display("word changed %.3f ns after a load at %.3f us", $realtime - last_divided_ns, $realtime / 1000.0);
    end
  end
  always @(posedge divided) if (armed > 1 && $realtime - last_change_ns < 1.0) begin
    near_loads++;
    $display("load %.3f ns after a word change at %.3f us", $realtime - last_change_ns, $realtime / 1000.0);
  end

  // the select of the word as the edge takes it
  logic held_now = 1'b0;
  always @(negedge ref_clk) held_now = dut.hold_modulus;

  // the device's error against the free copy on every edge, and its word once the loop runs
  always @(negedge ref_clk) if (rst_n) begin
    #2;
    if (dut.error !== free_error || dut.target_next !== free_target_next) error_mismatches++;
    if (running && modulus !== free_modulus) word_mismatches++;
    if (held_now) begin
      if (modulus < held_low) held_low = modulus;
      if (modulus > held_high) held_high = modulus;
    end
  end

  task automatic report(input string name, input integer value);
    $display("CHECK %s %0d", name, value);
  endtask

  real    n_value;
  integer edges, running_edge, fail_edge, ready_edge, start_phase = -1;
  real    start_window_ns;

  initial begin
    if (!$value$plusargs("n=%f", n_value)) n_value = 24.0;
    void'($value$plusargs("scale=%f", scale));
    void'($value$plusargs("slope_hz=%f", slope_hz));
    n_target = 29'($rtoi(n_value * 16777216.0));
    #25 rst_n = 1'b1;

    // falling edges from the release until the loop runs or calibration fails
    edges = 0;
    running_edge = -1;
    fail_edge = -1;
    void'($value$plusargs("phase=%d", start_phase));
    ready_edge = -1;
    while (edges < 1500 && running_edge < 0 && fail_edge < 0) begin
      @(negedge ref_clk);
      edges++;
      #1;
      // the divider moved to one of eight phases of the reference period as the sweep begins
      // changes are watched from the edge after the first held word
      if (armed > 0 && armed < 3) armed++;
      if (dut.calibration_done) begin
        armed = 1;
        if (start_phase >= 0) begin
          next_divided_ns = $realtime + 0.5 + 2.5 * start_phase;
          -> moved;
        end
      end
      if (armed > 0 && ready_edge < 0 && dut.divide_ready) ready_edge = edges;
      if (running) running_edge = edges;
      if (cal_fail) fail_edge = edges;
      if (lock || !lol) report("lol_released", edges);
    end
    // the window of the reading taken at the edge where the loop started, positive when the
    // reference leads
    start_window_ns = last_divided_ns - ($realtime - 11.0);
    report("running_edge", running_edge);
    report("ready_edge", ready_edge);
    report("start_window_ps", $rtoi(1000.0 * start_window_ns));
    report("start_sign", tdc_sign);
    report("start_over", tdc_over);
    report("held_low", held_low);
    report("held_high", held_high);
    report("fail_edge", fail_edge);
    report("band", result_band);
    report("code", result_code);
    report("kdco", result_kdco);
    report("gain_milli", $rtoi(result_gain / 65.536));
    repeat (200) @(negedge ref_clk);
    #1 report("running_later", running);
    report("cal_fail_later", cal_fail);
    report("lol_later", lol);
    report("near_loads", near_loads);
    report("error_mismatches", error_mismatches);
    report("word_mismatches", word_mismatches);
    report("gauged", dut.start_sequence.gain_gauged);
    report("gauge_milli", $rtoi(dut.start_sequence.gauge_gain / 65.536));
    $finish;
  end

endmodule
