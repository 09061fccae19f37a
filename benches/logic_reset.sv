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

  devspread_ctrl control (
    .ref_clk, .rst_n,
    .tdc_state(15'b010110101010101), .tdc_count(5'd2), .tdc_sign(1'b1), .tdc_over(1'b0), .lor(1'b0),
    .n_target(29'd24 << 24), .spread_enable(1'b1),
    .cal_band(4'd5), .cal_code(10'd526), .cal_gain(24'd1820445), .cal_kdco(24'd418892),
    .cal_c0(16'd9830), .lock_cycles(10'd64), .bias_wait_cycles(16'd100),
    .band, .dac_code, .modulus, .byp, .lock, .lol,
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
    look("debug_code", $isunknown(debug_code));
    look("debug_code_valid", $isunknown(debug_code_valid));
    look("debug_e_q", $isunknown(debug_e_q));
    look("debug_phi", $isunknown(debug_phi));
    look("debug_gain", $isunknown(debug_gain));
    look("debug_phase", $isunknown(debug_phase));
  endtask

  initial unknowns = 0;

endmodule

module logic_reset;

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

  always #(10000.0) running_clock = ~running_clock;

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
    #(1000.0);
    held_low.check();
    held_high.check();
    #(4000000.0);
    held_low.check();
    held_high.check();
    $display("reset_unknowns = %0d", running_unknowns + low_unknowns + high_unknowns);
    $finish;
  end

endmodule
