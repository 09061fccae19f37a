`timescale 1ns / 1ps

module rtl_tb_monitor;

  logic               ref_clk = 1'b1, rst_n = 1'b1;
  logic [2:0]         mon_increment = '0;
  logic               running = 1'b0, spread_active = 1'b0, phi_valid = 1'b0;
  logic [1:0]         triangle_quarter = '0;
  logic signed [23:0] phi = '0;

  logic [14:0]        frequency_count;
  logic               frequency_valid;
  logic [3:0][19:0]   quarter_count;
  logic               quarter_valid;
  logic [23:0]        phi_mean, phi_peak;
  logic               phi_stats_valid;

  monitor dut (.ref_clk, .rst_n, .mon_increment, .running, .spread_active, .triangle_quarter,
               .phi, .phi_valid, .frequency_count, .frequency_valid, .quarter_count, .quarter_valid,
               .phi_mean, .phi_peak, .phi_stats_valid);

  localparam longint ONE = 64'sd1 << 32;
  localparam int     TRIANGLES = 256;

  integer failures = 0, unknowns = 0;
  longint cycle = 0;

  task automatic report(input string name, input bit good, input string value);
    if (good) $display("PASS %s %s", name, value);
    else begin
      $display("FAIL %s %s", name, value);
      failures++;
    end
  endtask

  // outputs are sampled half a period after the falling edge, inputs change at the rising edge
  task automatic tick;
    #10 ref_clk = 1'b0;
    #10 ref_clk = 1'b1;
    cycle++;
    if ((^{frequency_count, frequency_valid, quarter_count, quarter_valid, phi_mean, phi_peak,
           phi_stats_valid}) === 1'bx) begin
      if (unknowns == 0) $display("FAIL unknown_output cycle %0d", cycle);
      unknowns++;
    end
  endtask

  // prescaled oscillator, phase in periods with 32 fraction bits
  longint phase = 64'sd1589137899;

  function automatic int advance(input longint rate);
    longint next;
    next = phase + rate;
    advance = int'((next >>> 32) - (phase >>> 32));
    phase = next;
  endfunction

  // oscillator frequency in Hz to prescaled periods per reference cycle
  function automatic longint rate_of(input real hertz);
    rate_of = longint'(hertz / 16.0 / 50.0e6 * 4294967296.0);
  endfunction

  // reset with the clock held still
  task automatic reset_case;
    ref_clk = 1'b1;
    #1 rst_n = 1'b0;
    #100;
    report("reset_held_clock", (^{frequency_count, frequency_valid, quarter_count, quarter_valid,
                                  phi_mean, phi_peak, phi_stats_valid}) !== 1'bx
                               && frequency_count == 0 && quarter_count == 0 && phi_mean == 0
                               && phi_peak == 0 && !frequency_valid && !quarter_valid
                               && !phi_stats_valid, "0");
  endtask

  task automatic release_reset;
    rst_n = 1'b1;
    repeat (4) tick();
  endtask

  // frequency count with the source above, then below, the 1.2 GHz target
  task automatic frequency_case;
    longint rate;
    int     reading [4], held_good;
    logic [14:0] held;

    reset_case();
    rst_n = 1'b1;
    rate = rate_of(1.2025e9);
    while (!frequency_valid) begin
      mon_increment = 3'(advance(rate));
      tick();
    end
    held_good = 1;
    for (int window = 0; window < 4; window++) begin
      reading[window] = frequency_count;
      held = frequency_count;
      for (int k = 0; k < 3200; k++) begin
        // the source moves below the target inside the second window
        if (window == 1 && k == 1000) rate = rate_of(1.1975e9);
        if (k > 0 && frequency_count != held) held_good = 0;
        mon_increment = 3'(advance(rate));
        tick();
      end
    end
    report("frequency_above", reading[0] == 4810, $sformatf("%0d", reading[0]));
    report("frequency_mixed", reading[2] > 4790 && reading[2] < 4810, $sformatf("%0d", reading[2]));
    report("frequency_below", reading[3] == 4790, $sformatf("%0d", reading[3]));
    report("frequency_held", held_good == 1 && reading[1] == 4810, $sformatf("%0d", reading[1]));
    report("frequency_hertz", reading[0] * 250000 > 1200000000 && reading[3] * 250000 < 1200000000,
           $sformatf("%0d %0d", reading[0] * 250000, reading[3] * 250000));
  endtask

  // one window of quarter counts from a source of given quarter rates or a triangle
  longint expected [4], quarter_rate [4];

  task automatic run_window(input int triangles, input bit triangle, input longint top);
    longint rate, slope;
    int     increment;
    logic [79:0] held_counts;
    held_counts = quarter_count;
    // bottom at top (1 - 0.005) reached in 800 cycles
    slope = longint'(real'(top) * 0.005 / 800.0);
    for (int q = 0; q < 4; q++) expected[q] = 0;
    for (int t = 0; t < triangles; t++) begin
      for (int p = 0; p < 1600; p++) begin
        if (triangle) rate = top - slope * ((p < 800) ? p : 1600 - p);
        else          rate = quarter_rate[p / 400];
        increment = advance(rate);
        mon_increment    = 3'(increment);
        triangle_quarter = 2'(p / 400);
        spread_active    = 1'b1;
        expected[p / 400] += increment;
        tick();
        if (quarter_count != held_counts) begin
          $display("FAIL quarter_early cycle %0d", cycle);
          failures++;
          return;
        end
      end
    end
  endtask

  // the reading appears at the falling edge that starts the next triangle
  task automatic close_window(output bit exact);
    mon_increment    = 3'(advance(rate_of(1.2e9)));
    triangle_quarter = 2'd0;
    tick();
    exact = quarter_valid;
    for (int q = 0; q < 4; q++) if (quarter_count[q] != 20'(expected[q])) exact = 1'b0;
  endtask

  function automatic real depth_of(input logic [3:0][19:0] counts);
    real delta, total;
    delta = real'(counts[0]) + real'(counts[3]) - real'(counts[1]) - real'(counts[2]);
    total = real'(counts[0]) + real'(counts[1]) + real'(counts[2]) + real'(counts[3]);
    depth_of = 4.0 * delta / (total + 2.0 * delta);
  endfunction

  function automatic string counts_text(input logic [3:0][19:0] counts);
    counts_text = $sformatf("%0d %0d %0d %0d", counts[0], counts[1], counts[2], counts[3]);
  endfunction

  // four unequal quarters, so a swapped quarter or a factor of 2 shows
  task automatic quarter_case;
    bit     exact;
    logic [3:0][19:0] first;
    reset_case();
    release_reset();
    quarter_rate[0] = rate_of(1.200e9);
    quarter_rate[1] = rate_of(1.188e9);
    quarter_rate[2] = rate_of(1.212e9);
    quarter_rate[3] = rate_of(1.176e9);
    run_window(TRIANGLES, 1'b0, 0);
    close_window(exact);
    report("quarters_exact", exact, counts_text(quarter_count));
    report("quarters_expected", expected[0] == 153600 && expected[1] == 152064
                                && expected[2] == 155136 && expected[3] == 150528,
           $sformatf("%0d %0d %0d %0d", expected[0], expected[1], expected[2], expected[3]));
    first = quarter_count;

    // spread stops inside the next window, so the reading stays
    run_window(100, 1'b0, 0);
    spread_active = 1'b0;
    repeat (3000) begin
      mon_increment = 3'(advance(quarter_rate[0]));
      tick();
    end
    report("quarters_held", quarter_valid && quarter_count == first, counts_text(quarter_count));

    // a new window starts with the spread and replaces the reading
    run_window(TRIANGLES, 1'b0, 0);
    close_window(exact);
    report("quarters_second_window", exact, counts_text(quarter_count));
  endtask

  // triangle of 0.5% depth, with and without the lowered mean N
  task automatic depth_case(input string name, input real top_n, input bit walks);
    bit     exact;
    real    depth;
    reset_case();
    release_reset();
    run_window(TRIANGLES, 1'b1, rate_of(top_n * 50.0e6));
    close_window(exact);
    depth = depth_of(quarter_count);
    report({name, "_exact"}, exact, counts_text(quarter_count));
    if (walks) report({name, "_depth"}, depth > 0.0049 && depth < 0.0051, $sformatf("%.5f", 100.0 * depth));
    else       report({name, "_depth_off"}, depth < 0.0045 || depth > 0.0055, $sformatf("%.5f", 100.0 * depth));
  endtask

  // mean and peak |phi|, the larger magnitude once positive and once negative
  task automatic phi_window(input int peak_sign, output longint mean, output longint peak);
    longint total, magnitude, value;
    logic [23:0] mean_before, peak_before;
    mean_before = phi_mean;
    peak_before = phi_peak;
    total = 0;
    peak = 0;
    for (int k = 0; k < 1024; k++) begin
      value = 64'sd1000 * ((k * 37) % 101) - 64'sd50000;
      if (k == 517) value = peak_sign * 64'sd3000000;
      if (k == 211) value = -peak_sign * 64'sd2999999;
      // invalid rows in between must not count
      if (k % 7 == 3) begin
        phi = 24'sd4 <<< 16;
        phi_valid = 1'b0;
        running = 1'b1;
        mon_increment = 3'd0;
        tick();
      end
      phi = 24'(value);
      phi_valid = 1'b1;
      running = 1'b1;
      magnitude = (value < 0) ? -value : value;
      total += magnitude;
      if (magnitude > peak) peak = magnitude;
      tick();
      if ((phi_mean != mean_before || phi_peak != peak_before) && k < 1023) begin
        $display("FAIL phi_early cycle %0d", cycle);
        failures++;
      end
    end
    phi_valid = 1'b0;
    tick();
    mean = total >>> 10;
  endtask

  task automatic phi_case;
    longint mean, peak;
    reset_case();
    release_reset();

    // a partial window is dropped when the loop stops
    repeat (500) begin
      phi = -24'sd5000000;
      phi_valid = 1'b1;
      running = 1'b1;
      tick();
    end
    running = 1'b0;
    tick();
    report("phi_not_early", !phi_stats_valid, $sformatf("%0d", phi_stats_valid));

    phi_window(1, mean, peak);
    report("phi_mean_positive_peak", phi_stats_valid && phi_mean == 24'(mean),
           $sformatf("%0d %0d", phi_mean, mean));
    report("phi_peak_positive", phi_peak == 24'(peak) && peak == 3000000, $sformatf("%0d", phi_peak));

    phi_window(-1, mean, peak);
    report("phi_mean_negative_peak", phi_mean == 24'(mean), $sformatf("%0d %0d", phi_mean, mean));
    report("phi_peak_negative", phi_peak == 24'(peak) && peak == 3000000, $sformatf("%0d", phi_peak));

    // the most negative phi reads as 128 periods
    for (int k = 0; k < 1024; k++) begin
      phi = (k == 9) ? -24'sd8388608 : 24'sd0;
      phi_valid = 1'b1;
      tick();
    end
    phi_valid = 1'b0;
    tick();
    report("phi_peak_extreme", phi_peak == 24'h800000 && phi_mean == 24'd8192,
           $sformatf("%0d %0d", phi_peak, phi_mean));
  endtask

  initial begin
    if      ($test$plusargs("reset"))            begin reset_case(); release_reset(); end
    else if ($test$plusargs("frequency"))        frequency_case();
    else if ($test$plusargs("quarters"))         quarter_case();
    else if ($test$plusargs("depth_1200_fixed")) depth_case("depth_1200_fixed", 24.0, 1'b0);
    else if ($test$plusargs("depth_1200"))       depth_case("depth_1200", 24.0 - 17.0 / 25600.0, 1'b1);
    else if ($test$plusargs("depth_800"))        depth_case("depth_800", 16.0 - 17.0 / 25600.0, 1'b1);
    else if ($test$plusargs("phi"))              phi_case();
    else $fatal(1, "rtl_tb_monitor: no known case given");
    // reset again with the clock stopped, after a run
    reset_case();
    report("no_unknown", unknowns == 0, $sformatf("%0d", unknowns));
    $display("rtl_tb_monitor: %0d failures, %0d cycles", failures, cycle);
    $finish;
  end

endmodule
