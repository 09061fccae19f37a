module devspread_cosim (
  input  logic [23:0] din,
  output logic [21:0] dout
);

  logic [28:0] n_target;
  logic        spread_enable;
  logic [3:0]  cal_band;
  logic [9:0]  cal_code;
  logic [23:0] cal_gain, cal_kdco;
  logic        cal_gain_settled;
  logic [15:0] cal_c0;
  logic [9:0]  lock_cycles;
  logic [15:0] bias_wait_cycles;

  integer log_file;

  function automatic real checked(input string key, input real value, input real low, input real high);
    if (value < low || value > high) $fatal(1, "cosim_config.txt: %s %g is outside %g to %g", key, value, low, high);
    return value;
  endfunction

  function automatic integer whole(input string key, input real value, input real low, input real high);
    if (value != $floor(value)) $fatal(1, "cosim_config.txt: %s %g is not a whole number", key, value);
    return $rtoi(checked(key, value, low, high));
  endfunction

  // configuration
  initial begin
    integer config_file, fields, seen;
    string  names [10];
    string  line, key, extra;
    real    value;

    names = '{"n", "spread", "band", "code", "g", "kdco_hz", "c0_periods", "lock_cycles", "bias_wait_cycles",
             "g_settled"};
    config_file = $fopen("cosim_config.txt", "r");
    if (config_file == 0) $fatal(1, "cosim_config.txt: cannot open in the working directory");
    seen = 0;
    while ($fgets(line, config_file) != 0) begin
      key   = "";
      extra = "";
      void'($sscanf(line, "%s", key));
      if (key == "") continue;

      // icarus returns the count and verilator -1 when a line runs out early
      fields = $sscanf(line, "%s %s %s", key, extra, extra);
      if (fields == 3 || $sscanf(line, "%s %f", key, value) != 2) begin
        $fatal(1, "cosim_config.txt: cannot read line '%s'", line);
      end
      foreach (names[i]) begin
        if (key == names[i] && seen[i]) $fatal(1, "cosim_config.txt: %s given twice", key);
      end
      case (key)
        "n": begin
          n_target = 29'($rtoi(checked(key, value, 8.0, 31.9) * 16777216.0 + 0.5));
          seen |= 1;
        end
        "spread": begin
          spread_enable = whole(key, value, 0.0, 1.0) != 0;
          seen |= 2;
        end
        "band": begin
          cal_band = 4'(whole(key, value, 0.0, 15.0));
          seen |= 4;
        end
        "code": begin
          cal_code = 10'(whole(key, value, 0.0, 1023.0));
          seen |= 8;
        end
        "g": begin
          cal_gain = 24'($rtoi(checked(key, value, 8.0, 255.0) * 65536.0 + 0.5));
          seen |= 16;
        end
        "kdco_hz": begin
          cal_kdco = 24'($rtoi(checked(key, value, 1.0, 16.0e6) + 0.5));
          seen |= 32;
        end
        "c0_periods": begin
          cal_c0 = 16'($rtoi(checked(key, value, 0.0, 15.9) * 4096.0 + 0.5));
          seen |= 64;
        end
        "lock_cycles": begin
          lock_cycles = 10'(whole(key, value, 0.0, 1023.0));
          seen |= 128;
        end
        "bias_wait_cycles": begin
          bias_wait_cycles = 16'(whole(key, value, 0.0, 65535.0));
          seen |= 256;
        end
        "g_settled": begin
          cal_gain_settled = whole(key, value, 0.0, 1.0) != 0;
          seen |= 512;
        end
        default: $fatal(1, "cosim_config.txt: unknown key '%s'", key);
      endcase
    end
    $fclose(config_file);
    foreach (names[i]) begin
      if (!seen[i]) $fatal(1, "cosim_config.txt: missing %s", names[i]);
    end

    log_file = $fopen("cosim_log.csv", "w");
    if (log_file == 0) $fatal(1, "cosim_log.csv: cannot open for writing");
    $fwrite(log_file, "cycle,phase,code,sign,over,e_q,phi,dac_code,band,modulus,g,lock,lol\n");
    $fflush(log_file);
  end

  logic [3:0]  band;
  logic [9:0]  dac_code;
  logic [4:0]  modulus;
  logic        byp, lock, lol;
  logic        cal_fail, running, spread_active, ref_toggle;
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

  // stored calibration, no monitor and no watchdog
  devspread_ctrl ctrl (
    .ref_clk(din[0]), .rst_n(din[1]), .restart(1'b0),
    .tdc_state(din[16:2]), .tdc_count(din[21:17]), .tdc_sign(din[22]), .tdc_over(din[23]),
    .mon_gray(6'd0), .lor_async(1'b0),
    .n_target, .spread_enable, .cal_stored(1'b1), .cal_band, .cal_code, .cal_gain, .cal_gain_settled, .cal_kdco, .cal_c0,
    .lock_cycles, .bias_wait_cycles,
    .band, .dac_code, .modulus, .byp, .lock, .lol,
    .cal_fail, .running, .triangle_quarter, .spread_active, .ref_toggle, .mon_increment,
    .result_band, .result_code, .result_gain, .result_kdco,
    .debug_code, .debug_code_valid, .debug_e_q, .debug_phi, .debug_gain, .debug_phase
  );

  assign dout = {lol, lock, byp, modulus, band, dac_code};

  // the row of the reading sampled at falling edge k is registered at edge k+1
  // and written at edge k+2, as cycle k.
  integer edges;
  logic   sign_d1, sign_d2, over_d1, over_d2;
  initial begin
    edges   = 0;
    sign_d1 = 1'b0;
    sign_d2 = 1'b0;
    over_d1 = 1'b0;
    over_d2 = 1'b0;
  end

  always @(negedge din[0]) begin
    if (edges >= 2) begin
      $fwrite(log_file, "%0d,%0d,%0d,%0d,%0d,%.8f,%.6f,%0d,%0d,%0d,%.5f,%0d,%0d\n",
              edges - 2, debug_phase, debug_code, sign_d2, over_d2,
              $itor(debug_e_q) / 16777216.0, $itor(debug_phi) / 65536.0,
              dac_code, band, modulus, $itor(debug_gain) / 65536.0, lock, lol);
      $fflush(log_file);
    end
    edges   <= edges + 1;
    sign_d1 <= din[22];
    sign_d2 <= sign_d1;
    over_d1 <= din[23];
    over_d2 <= over_d1;
  end

endmodule
