`timescale 1ns / 1ps

module rtl_tb_regs;

  // apb
  logic        pclk = 1'b0, presetn = 1'b1;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr;

  // reference domain
  logic        ref_clk = 1'b1, rst_n = 1'b1;
  logic        restart, cal_stored, spread_enable;
  logic [28:0] n_target;
  logic [3:0]  cal_band;
  logic [9:0]  cal_code;
  logic [23:0] cal_gain, cal_kdco;
  logic        cal_gain_settled;
  logic [15:0] cal_c0;
  logic [9:0]  lock_cycles;
  logic [15:0] bias_wait_cycles;

  logic        lock = 1'b0, lol = 1'b1, lor = 1'b0, cal_fail = 1'b0, running = 1'b0;
  logic [3:0]  result_band = '0;
  logic [9:0]  result_code = '0;
  logic [23:0] result_gain = '0, result_kdco = '0;
  logic [14:0] frequency_count = '0;
  logic        frequency_valid = 1'b0;
  logic [3:0][19:0] quarter_count = '0;
  logic        quarter_valid = 1'b0;
  logic [23:0] phi_mean = '0, phi_peak = '0;
  logic        phi_stats_valid = 1'b0;

  regs dut (.pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
            .ref_clk, .rst_n, .restart, .cal_stored, .spread_enable, .n_target, .cal_band, .cal_code,
            .cal_gain, .cal_gain_settled, .cal_kdco, .cal_c0, .lock_cycles, .bias_wait_cycles,
            .lock, .lol, .lor, .cal_fail, .running,
            .result_band, .result_code, .result_gain, .result_kdco, .frequency_count, .frequency_valid,
            .quarter_count, .quarter_valid, .phi_mean, .phi_peak, .phi_stats_valid);

  // register addresses
  localparam logic [7:0] CONTROL = 8'h00, N_TARGET = 8'h04, CAL_BAND_CODE = 8'h08, CAL_GAIN = 8'h0c,
                         CAL_KDCO = 8'h10, TDC_TARGET = 8'h14, LOCK_CYCLES = 8'h18, BIAS_WAIT_CYCLES = 8'h1c,
                         STATUS = 8'h20, RESULT_BAND_CODE = 8'h24, RESULT_GAIN = 8'h28,
                         RESULT_KDCO = 8'h2c, FREQUENCY = 8'h30, QUARTER_0 = 8'h34, QUARTER_1 = 8'h38,
                         QUARTER_2 = 8'h3c, QUARTER_3 = 8'h40, PHI_MEAN = 8'h44, PHI_PEAK = 8'h48;

  // clocks run while enabled; pclk defaults to 33.3 MHz, unrelated to the reference
  realtime pclk_half = 15.015, ref_half = 10.0;
  bit      pclk_run = 1'b0, ref_run = 1'b0;

  // a clock stopped inside a half period stays at its level
  always begin
    if (pclk_run) begin
      #(pclk_half);
      if (pclk_run) pclk = ~pclk;
    end else @(pclk_run);
  end

  always begin
    if (ref_run) begin
      #(ref_half);
      if (ref_run) ref_clk = ~ref_clk;
    end else @(ref_run);
  end

  integer failures = 0, unknowns = 0;
  bit     watch = 1'b0;

  task automatic report(input string name, input bit good, input string value);
    if (good) $display("PASS %s %s", name, value);
    else begin
      $display("FAIL %s %s", name, value);
      failures++;
    end
  endtask

  // configuration as the reference domain sees it
  logic [135:0] config_out;
  assign config_out = {cal_stored, spread_enable, n_target, cal_band, cal_code, cal_gain, cal_gain_settled, cal_kdco,
                       cal_c0, lock_cycles, bias_wait_cycles};

  // restarts, and any change of the configuration outside a restart
  integer       restarts = 0, stray_changes = 0;
  logic [135:0] last_config, config_at_restart [8];

  always @(negedge ref_clk) begin
    #0.5;
    if (watch) begin
      if ((^{restart, config_out}) === 1'bx) begin
        if (unknowns == 0) $display("FAIL unknown_output ref %0t", $realtime);
        unknowns++;
      end
      if (restart === 1'b1) begin
        if (restarts < 8) config_at_restart[restarts] = config_out;
        restarts++;
      end else if (config_out !== last_config) stray_changes++;
    end
    last_config = config_out;
  end

  always @(posedge pclk) begin
    #0.5;
    if (watch && (^{prdata, pready, pslverr}) === 1'bx) begin
      if (unknowns == 0) $display("FAIL unknown_output apb %0t", $realtime);
      unknowns++;
    end
  end

  // apb transfers; pready is sampled and must be high in the access phase
  integer stalls = 0;

  task automatic apb_write(input logic [7:0] address, input logic [31:0] data, output bit error);
    @(posedge pclk);
    #1 psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(posedge pclk);
    #1 penable = 1'b1;
    #(pclk_half) error = pslverr;
    if (pready !== 1'b1) stalls++;
    @(posedge pclk);
    #1 psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] address, output logic [31:0] data, output bit error);
    @(posedge pclk);
    #1 psel = 1'b1;
    pwrite = 1'b0;
    paddr = address;
    @(posedge pclk);
    #1 penable = 1'b1;
    #(pclk_half) data = prdata;
    error = pslverr;
    if (pready !== 1'b1) stalls++;
    @(posedge pclk);
    #1 psel = 1'b0;
    penable = 1'b0;
  endtask

  logic [31:0] value;

  // transfers that must succeed
  task automatic read_ok(input logic [7:0] address, output logic [31:0] data);
    bit slave_error;
    apb_read(address, data, slave_error);
    if (slave_error) begin
      $display("FAIL read_error %02h", address);
      failures++;
    end
  endtask

  task automatic write_ok(input logic [7:0] address, input logic [31:0] data);
    bit slave_error;
    apb_write(address, data, slave_error);
    if (slave_error) begin
      $display("FAIL write_error %02h", address);
      failures++;
    end
  endtask

  // both resets with both clocks held still, then both clocks started
  task automatic start;
    #1 presetn = 1'b0;
    rst_n = 1'b0;
    #20;
    presetn = 1'b1;
    rst_n = 1'b1;
    pclk_run = 1'b1;
    #3.1 ref_run = 1'b1;
    repeat (4) @(posedge pclk);
    watch = 1'b1;
    #1000;
  endtask

  // reset values and known outputs with the clocks held still. The reference side holds the
  // target of 1900 ps in periods of N = 24, 2.28 periods.
  localparam logic [135:0] CONFIG_RESET = {1'b0, 1'b0, 29'h1800_0000, 4'd8, 10'd512, 24'h1c_0000, 1'b0,
                                           24'd250000, 16'd9339, 10'd64, 16'd100};

  // an apply completes within tries reads of STATUS
  task automatic wait_applied(input integer tries);
    logic [31:0] data;
    integer      reads;
    reads = 0;
    do begin
      read_ok(STATUS, data);
      reads++;
    end while (data[8] && reads < tries);
  endtask

  task automatic reset_case;
    bit known;

    // both clocks held still from the start
    #1 presetn = 1'b0;
    rst_n = 1'b0;
    #20 psel = 1'b1;
    paddr = STATUS;
    #1 known = (^{prdata, pready, pslverr, restart, config_out}) !== 1'bx;
    report("reset_both_held", known && config_out == CONFIG_RESET && restart == 1'b0
                              && prdata == 32'h0000_0002 && pready == 1'b1 && pslverr == 1'b0,
           $sformatf("%h", prdata));
    psel = 1'b0;
    presetn = 1'b1;
    rst_n = 1'b1;

    // run, apply a new N, then reset the reference domain with ref_clk held
    pclk_run = 1'b1;
    #3.1 ref_run = 1'b1;
    repeat (4) @(posedge pclk);
    watch = 1'b1;
    write_ok(N_TARGET, 32'h1400_0000);
    write_ok(CONTROL, 32'h1);
    #2000;
    report("reset_apply_before", n_target == 29'h1400_0000 && restarts == 1, $sformatf("%h", n_target));
    ref_run = 1'b0;
    #50 watch = 1'b0;
    rst_n = 1'b0;
    #5 known = (^{restart, config_out}) !== 1'bx;
    report("reset_ref_held", known && config_out == CONFIG_RESET && restart == 1'b0, $sformatf("%h", n_target));
    #20 rst_n = 1'b1;
    #20 report("reset_ref_released_held", (^{restart, config_out}) !== 1'bx && config_out == CONFIG_RESET,
               $sformatf("%h", n_target));

    // the host registers kept their values and still read
    watch = 1'b1;
    read_ok(N_TARGET, value);
    report("reset_ref_host_kept", value == 32'h1400_0000, $sformatf("%h", value));

    // reset the pclk domain with pclk held
    @(posedge pclk);
    #2 pclk_run = 1'b0;
    ref_run = 1'b1;
    #50 watch = 1'b0;
    presetn = 1'b0;
    psel = 1'b1;
    paddr = N_TARGET;
    #5 known = (^{prdata, pready, pslverr}) !== 1'bx;
    report("reset_pclk_held", known && prdata == 32'h1800_0000 && pready == 1'b1 && pslverr == 1'b0,
           $sformatf("%h", prdata));
    psel = 1'b0;
    #20 presetn = 1'b1;
    #20 report("reset_pclk_released_held", (^{prdata, pready, pslverr}) !== 1'bx, $sformatf("%h", prdata));
    report("reset_pclk_ref_kept", config_out == CONFIG_RESET && (^config_out) !== 1'bx,
           $sformatf("%h", n_target));
    pclk_run = 1'b1;
    repeat (4) @(posedge pclk);
    watch = 1'b1;
    #1000;
  endtask

  // every host register back, with unused bits reading zero
  task automatic readback_case;
    logic [7:0]  addresses [8];
    logic [31:0] resets [8], masks [8], read_value;
    bit          good_reset, good_ones, good_pattern;
    start();
    addresses = '{CONTROL, N_TARGET, CAL_BAND_CODE, CAL_GAIN, CAL_KDCO, TDC_TARGET, LOCK_CYCLES,
                  BIAS_WAIT_CYCLES};
    resets = '{32'h0, 32'h1800_0000, 32'h0008_0200, 32'h001c_0000, 32'd250000, 32'd1900, 32'd64, 32'd100};
    masks = '{32'h6, 32'h1fff_ffff, 32'h000f_03ff, 32'h01ff_ffff, 32'h00ff_ffff, 32'h0000_ffff,
              32'h0000_03ff, 32'h0000_ffff};
    good_reset = 1'b1;
    good_ones = 1'b1;
    good_pattern = 1'b1;
    for (int i = 0; i < 8; i++) begin
      read_ok(addresses[i], read_value);
      if (read_value !== resets[i]) begin
        good_reset = 1'b0;
        $display("reset value %02h: %h", addresses[i], read_value);
      end
    end
    // all ones, without the apply bit, then a pattern
    for (int i = 0; i < 8; i++) write_ok(addresses[i], 32'hffff_fffe);
    for (int i = 0; i < 8; i++) begin
      read_ok(addresses[i], read_value);
      if (read_value !== (32'hffff_fffe & masks[i])) good_ones = 1'b0;
    end
    for (int i = 0; i < 8; i++) write_ok(addresses[i], 32'h5a3c_96e4 ^ (32'h1111_1111 * i));
    for (int i = 0; i < 8; i++) begin
      read_ok(addresses[i], read_value);
      if (read_value !== ((32'h5a3c_96e4 ^ (32'h1111_1111 * i)) & masks[i])) good_pattern = 1'b0;
    end
    report("readback_reset_values", good_reset, "0");
    report("readback_ones", good_ones, "0");
    report("readback_pattern", good_pattern, "0");
    report("readback_no_restart", restarts == 0 && stray_changes == 0 && config_out == CONFIG_RESET,
           $sformatf("%0d %0d", restarts, stray_changes));
  endtask

  // restart is high for exactly one reference cycle each time
  bit restart_width_good = 1'b1;
  always @(posedge restart) begin
    @(negedge ref_clk);
    #0.5 if (restart !== 1'b0) restart_width_good = 1'b0;
  end

  // apply, then a second apply while the first is busy
  task automatic apply_case;
    logic [135:0] first, second;
    logic [31:0]  control_busy, status_busy, control_done;
    integer       busy_cycles;
    start();
    write_ok(N_TARGET, 32'h17ff_d5ab);
    write_ok(CAL_BAND_CODE, 32'h000b_02c7);
    write_ok(CAL_GAIN, 32'h011d_8a31);
    write_ok(CAL_KDCO, 32'h0004_1eb7);
    write_ok(TDC_TARGET, 32'h0000_1f3d);
    write_ok(LOCK_CYCLES, 32'd77);
    write_ok(BIAS_WAIT_CYCLES, 32'd123);
    // 7997 ps at N = 23.99998 is 9.5962 periods
    first = {1'b1, 1'b1, 29'h17ff_d5ab, 4'hb, 10'h2c7, 24'h1d_8a31, 1'b1, 24'h04_1eb7, 16'd39306, 10'd77, 16'd123};
    report("apply_not_yet", restarts == 0 && config_out == CONFIG_RESET, $sformatf("%0d", restarts));

    write_ok(CONTROL, 32'h7);
    read_ok(CONTROL, control_busy);
    read_ok(STATUS, status_busy);
    busy_cycles = 0;
    do begin
      read_ok(CONTROL, control_done);
      busy_cycles++;
    end while (control_done[8] && busy_cycles < 100);
    report("apply_busy_readable", control_busy[8] && status_busy[8] && !control_done[8],
           $sformatf("%h %h %h", control_busy, status_busy, control_done));
    report("apply_restart_once", restarts == 1, $sformatf("%0d", restarts));
    report("apply_shadow_exact", config_at_restart[0] === first && config_out === first,
           $sformatf("%h", config_at_restart[0]));
    report("apply_control_bits", control_done == 32'h6, $sformatf("%h", control_done));

    // the second apply is held until the first completes and takes the N written in between, and
    // each converts the target with its own N: 6.3977 periods at N = 16 and 12.3953 at N = 31
    write_ok(N_TARGET, 32'h1000_0000);
    write_ok(CONTROL, 32'h3);
    write_ok(N_TARGET, 32'h1f00_0001);
    write_ok(CONTROL, 32'h3);
    second = first;
    second[135] = 1'b0;
    second[133:105] = 29'h1f00_0001;
    second[41:26] = 16'd50771;
    wait_applied(400);
    read_ok(STATUS, value);
    report("apply_second_held", restarts == 3 && config_at_restart[1][133:105] == 29'h1000_0000
                                && config_at_restart[1][41:26] == 16'd26205
                                && config_at_restart[2] === second && config_out === second,
           $sformatf("%0d %h %h", restarts, config_at_restart[1][133:105], config_at_restart[2][133:105]));
    report("apply_second_done", !value[8], $sformatf("%h", value));
    report("apply_no_stray_change", stray_changes == 0, $sformatf("%0d", stray_changes));
    report("apply_restart_one_cycle", restart_width_good, $sformatf("%0d", restart_width_good));
  endtask

  // unmapped and read-only addresses
  task automatic error_case;
    bit          errors [6];
    logic [31:0] data;
    start();
    apb_read(8'h4c, data, errors[0]);
    apb_read(8'hfc, data, errors[1]);
    apb_read(8'h05, data, errors[2]);
    apb_write(8'h4c, 32'hffff_ffff, errors[3]);
    apb_write(STATUS, 32'hffff_ffff, errors[4]);
    apb_write(8'h06, 32'hffff_ffff, errors[5]);
    report("error_unmapped_read", errors[0] && errors[1] && errors[2], "1");
    report("error_unmapped_write", errors[3] && errors[5], "1");
    report("error_read_only_write", errors[4], "1");
    apb_read(N_TARGET, data, errors[0]);
    apb_read(STATUS, data, errors[1]);
    report("error_mapped_clean", !errors[0] && !errors[1] && data == 32'h2, $sformatf("%h", data));
    read_ok(CONTROL, data);
    report("error_writes_ignored", data == 32'h0 && restarts == 0, $sformatf("%h", data));
    report("error_pready_high", stalls == 0, $sformatf("%0d", stalls));
  endtask

  // status through its synchronisers, and read while ref_clk is held still
  task automatic status_case;
    logic [31:0] data [4];
    start();
    lock = 1'b1;
    lol = 1'b0;
    running = 1'b1;
    #200 read_ok(STATUS, data[0]);

    // reference stops high, the watchdog's lor rises, lock falls
    @(posedge ref_clk);
    ref_run = 1'b0;
    #300 lor = 1'b1;
    lock = 1'b0;
    lol = 1'b1;
    cal_fail = 1'b1;
    #200 read_ok(STATUS, data[1]);

    // an apply while the reference is stopped waits, and busy shows it
    write_ok(CONTROL, 32'h1);
    #2000 read_ok(STATUS, data[2]);
    report("status_running_locked", data[0] == 32'h11, $sformatf("%h", data[0]));
    report("status_ref_stopped", data[1] == 32'h1e && stalls == 0, $sformatf("%h", data[1]));
    report("status_apply_waits", data[2] == 32'h11e && restarts == 0, $sformatf("%h %0d", data[2], restarts));

    // the reference returns low after a stop low
    ref_run = 1'b1;
    wait_applied(400);
    read_ok(STATUS, data[3]);
    report("status_apply_after_return", restarts == 1 && !data[3][8], $sformatf("%h %0d", data[3], restarts));
    @(negedge ref_clk);
    ref_run = 1'b0;
    #300 read_ok(STATUS, data[0]);
    report("status_ref_stopped_low", data[0] == 32'h1e, $sformatf("%h", data[0]));
    ref_run = 1'b1;
  endtask

  // readings cross whole: every field follows one reference-domain counter
  integer step = 0;
  bit     sweep = 1'b0;

  always @(negedge ref_clk) begin
    if (sweep) begin
      #1 step++;
      result_band = 4'(step);
      result_code = 10'(step);
      result_gain = 24'(step * 3);
      result_kdco = ~24'(step * 3);
      frequency_count = 15'(step);
      frequency_valid = step[0];
      for (int q = 0; q < 4; q++) quarter_count[q] = 20'(step * 4 + q);
      quarter_valid = step[0];
      phi_mean = 24'(step * 5);
      phi_peak = 24'(step * 5 + 7);
      phi_stats_valid = step[0];
    end
  end

  task automatic readings_case;
    logic [31:0] data [6];
    integer      torn_single, torn_group, reads, changes;
    logic [31:0] last_quarter;
    start();

    // fixed values first, exact
    result_band = 4'hd;
    result_code = 10'h2b5;
    result_gain = 24'h12_3456;
    result_kdco = 24'h0a_bcde;
    frequency_count = 15'd4810;
    frequency_valid = 1'b1;
    quarter_count = {20'd153403, 20'd153020, 20'd153021, 20'd153404};
    quarter_valid = 1'b1;
    phi_mean = 24'h00_1234;
    phi_peak = 24'h01_8000;
    phi_stats_valid = 1'b1;
    #2000;
    read_ok(RESULT_BAND_CODE, data[0]);
    read_ok(RESULT_GAIN, data[1]);
    read_ok(RESULT_KDCO, data[2]);
    read_ok(FREQUENCY, data[3]);
    report("readings_calibration", data[0] == 32'h000d_02b5 && data[1] == 32'h0012_3456 && data[2] == 32'h000a_bcde,
           $sformatf("%h %h %h", data[0], data[1], data[2]));
    report("readings_frequency", data[3] == (32'h8000_0000 | 32'd4810), $sformatf("%h", data[3]));
    read_ok(QUARTER_0, data[0]);
    read_ok(QUARTER_1, data[1]);
    read_ok(QUARTER_2, data[2]);
    read_ok(QUARTER_3, data[3]);
    read_ok(PHI_MEAN, data[4]);
    read_ok(PHI_PEAK, data[5]);
    report("readings_quarters", data[0] == (32'h8000_0000 | 32'd153404) && data[1] == (32'h8000_0000 | 32'd153021)
                                && data[2] == (32'h8000_0000 | 32'd153020) && data[3] == (32'h8000_0000 | 32'd153403),
           $sformatf("%0d %0d %0d %0d", data[0][19:0], data[1][19:0], data[2][19:0], data[3][19:0]));
    report("readings_phi", data[4] == 32'h8000_1234 && data[5] == 32'h8001_8000, $sformatf("%h %h", data[4], data[5]));

    // the group read holds the window of QUARTER_0 while the inputs move on
    quarter_count = {20'd1, 20'd2, 20'd3, 20'd4};
    #2000;
    read_ok(QUARTER_3, data[3]);
    read_ok(QUARTER_0, data[0]);
    read_ok(QUARTER_3, data[1]);
    report("readings_group_hold", data[3][19:0] == 20'd153403 && data[0][19:0] == 20'd4 && data[1][19:0] == 20'd1,
           $sformatf("%0d %0d %0d", data[3][19:0], data[0][19:0], data[1][19:0]));

    // every field moves each reference cycle, no read may mix two cycles
    sweep = 1'b1;
    #2000;
    torn_single = 0;
    torn_group = 0;
    changes = 0;
    last_quarter = 0;
    for (reads = 0; reads < 300; reads++) begin
      read_ok(RESULT_BAND_CODE, data[0]);
      if (data[0][19:16] != data[0][3:0]) torn_single++;
      read_ok(QUARTER_0, data[0]);
      read_ok(QUARTER_1, data[1]);
      read_ok(QUARTER_2, data[2]);
      read_ok(QUARTER_3, data[3]);
      if (data[0][19:0] % 4 != 0 || data[1][19:0] != data[0][19:0] + 1 || data[2][19:0] != data[0][19:0] + 2
          || data[3][19:0] != data[0][19:0] + 3 || data[0][31] != data[0][2]) torn_group++;
      if (data[0] != last_quarter) changes++;
      last_quarter = data[0];
      read_ok(PHI_MEAN, data[4]);
      read_ok(PHI_PEAK, data[5]);
      if (data[5][23:0] != data[4][23:0] + 7 || data[4][31] != data[5][31]) torn_group++;
      read_ok(RESULT_GAIN, data[1]);
      read_ok(RESULT_KDCO, data[2]);
      if (data[1][23:0] % 3 != 0) torn_single++;
    end
    sweep = 1'b0;
    report("readings_not_torn", torn_single == 0 && torn_group == 0, $sformatf("%0d %0d", torn_single, torn_group));
    report("readings_follow", changes > 250, $sformatf("%0d", changes));
  endtask

  initial begin
    realtime period;
    if ($value$plusargs("pclk_ns=%f", period)) pclk_half = period / 2.0;
    if      ($test$plusargs("reset"))    reset_case();
    else if ($test$plusargs("readback")) readback_case();
    else if ($test$plusargs("apply"))    apply_case();
    else if ($test$plusargs("errors"))   error_case();
    else if ($test$plusargs("status"))   status_case();
    else if ($test$plusargs("readings")) readings_case();
    else $fatal(1, "rtl_tb_regs: no known case given");
    #1000;
    report("no_unknown", unknowns == 0, $sformatf("%0d", unknowns));
    $display("rtl_tb_regs: %0d failures, pclk %.3f ns", failures, 2.0 * pclk_half);
    $finish;
  end

endmodule
