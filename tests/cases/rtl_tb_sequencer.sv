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

  // a frozen reading, so the loop runs without locking once calibration ends
  devspread_ctrl dut (
    .ref_clk, .rst_n, .restart(1'b0),
    .tdc_state(15'b010110101010101), .tdc_count(5'd2), .tdc_sign(1'b1), .tdc_over(1'b0),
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

  task automatic report(input string name, input integer value);
    $display("CHECK %s %0d", name, value);
  endtask

  real    n_value;
  integer edges, running_edge, fail_edge;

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
    while (edges < 1500 && running_edge < 0 && fail_edge < 0) begin
      @(negedge ref_clk);
      edges++;
      #1;
      if (running) running_edge = edges;
      if (cal_fail) fail_edge = edges;
      if (lock || !lol) report("lol_released", edges);
    end
    report("running_edge", running_edge);
    report("fail_edge", fail_edge);
    report("band", result_band);
    report("code", result_code);
    report("kdco", result_kdco);
    report("gain_milli", $rtoi(result_gain / 65.536));
    repeat (200) @(negedge ref_clk);
    #1 report("running_later", running);
    report("cal_fail_later", cal_fail);
    report("lol_later", lol);
    $finish;
  end

endmodule
