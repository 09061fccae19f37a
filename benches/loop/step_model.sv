`timescale 1ps/1fs
// the transistor run's step on the model: the model's oscillator, divider and tdc around the controller,
// which is instantiated here because Icarus misreads the co-simulation wrapper's nested automatic
// functions in its configuration reader; its log rows follow the wrapper's exactly
module step_model;

  real preclock_ps, close_after_ps, lead_ps, step_ps, reference_ps;
  int  step_cycle, cycles, start_edges;
  int  edges_file, log_file;
  string edges_name;

  logic reference = 1'b0;
  logic preclock = 1'b0;
  logic rst_n = 1'b0;
  logic start_done = 1'b0;
  wire  logic_clock = reference | preclock;

  wire [14:0] state;
  wire [4:0]  count;
  wire        sign, over, divided, prescaled;

  logic [28:0] n_target;
  logic        spread_enable, cal_gain_settled;
  logic [3:0]  cal_band;
  logic [9:0]  cal_code, lock_cycles;
  logic [23:0] cal_gain, cal_kdco;
  logic [15:0] cal_c0, bias_wait_cycles;

  logic [3:0]  band;
  logic [9:0]  dac_code;
  logic [4:0]  modulus;
  logic        byp, lock, lol, cal_fail, running, spread_active, ref_toggle;
  logic [1:0]  triangle_quarter;
  logic [2:0]  mon_increment;
  logic [3:0]  result_band;
  logic [9:0]  result_code;
  logic [23:0] result_gain, result_kdco, debug_gain;
  logic signed [10:0] debug_code;
  logic        debug_code_valid;
  logic signed [31:0] debug_e_q;
  logic signed [23:0] debug_phi;
  logic [9:0]  debug_phase;

  real frequency_hz, anchor_phase, anchor_ps;
  real held_hz, held_phase, held_ps;
  real divider_hz, divider_phase, divider_ps;
  real supply_shift = 0.0;
  real tail [$];
  bit  open_loop;

  devspread_ctrl control (
    .ref_clk(logic_clock), .rst_n, .restart(1'b0),
    .tdc_state(state), .tdc_count(count), .tdc_sign(sign), .tdc_over(over),
    .mon_gray(6'd0), .lor_async(1'b0),
    .n_target, .spread_enable, .cal_stored(1'b1), .cal_band, .cal_code, .cal_gain, .cal_gain_settled,
    .cal_kdco, .cal_c0, .lock_cycles, .bias_wait_cycles,
    .band, .dac_code, .modulus, .byp, .lock, .lol,
    .cal_fail, .running, .triangle_quarter, .spread_active, .ref_toggle, .mon_increment,
    .result_band, .result_code, .result_gain, .result_kdco,
    .debug_code, .debug_code_valid, .debug_e_q, .debug_phi, .debug_gain, .debug_phase
  );

  oscillator_model dco (.band, .code(dac_code), .supply_shift, .frequency_hz, .anchor_phase, .anchor_ps);

  // +open_loop feeds the divider from a second oscillator held at the stored code, so the controlled
  // oscillator still shows the correction while the phase that the logic reads no longer follows it
  oscillator_model held (.band(cal_band), .code(cal_code), .supply_shift, .frequency_hz(held_hz),
                         .anchor_phase(held_phase), .anchor_ps(held_ps));

  always_comb begin
    divider_hz = open_loop ? held_hz : frequency_hz;
    divider_phase = open_loop ? held_phase : anchor_phase;
    divider_ps = open_loop ? held_ps : anchor_ps;
  end

  divider_model divider (.frequency_hz(divider_hz), .anchor_phase(divider_phase), .anchor_ps(divider_ps),
                         .modulus, .divided, .prescaled);

  tdc_model tdc (.reference, .divided, .state, .count, .sign, .over);

  function automatic real number(input string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) $fatal(1, "step_model: no +%s given", name);
    return value;
  endfunction

  function automatic int whole(input string name);
    int value;
    if (!$value$plusargs({name, "=%d"}, value)) $fatal(1, "step_model: no +%s given", name);
    return value;
  endfunction

  initial begin
    n_target = whole("n_target");
    spread_enable = whole("spread");
    cal_band = whole("band");
    cal_code = whole("code");
    cal_gain = whole("gain");
    cal_gain_settled = whole("gain_settled");
    cal_kdco = whole("kdco");
    cal_c0 = whole("c0");
    lock_cycles = whole("lock_cycles");
    bias_wait_cycles = whole("bias_wait_cycles");
    preclock_ps = number("preclock_ps");
    close_after_ps = number("close_after_ps");
    lead_ps = number("lead_ps");
    step_ps = number("step_ps");
    reference_ps = number("reference_ps");
    step_cycle = whole("step_cycle");
    cycles = whole("cycles");
    start_edges = whole("start_edges");
    open_loop = $test$plusargs("open_loop");
    if (!$value$plusargs("edges=%s", edges_name)) $fatal(1, "step_model: no +edges given");
    read_tail();
    edges_file = $fopen(edges_name, "w");
    if (edges_file == 0) $fatal(1, "step_model: cannot write %s", edges_name);
  end

  // the oscillator's own drift at a held code, one relative frequency change a train cycle
  task automatic read_tail;
    string name;
    int fd, fields;
    real value;
    if (!$value$plusargs("tail=%s", name)) return;
    fd = $fopen(name, "r");
    if (fd == 0) $fatal(1, "step_model: cannot open %s", name);
    forever begin
      fields = $fscanf(fd, "%f\n", value);
      if (fields < 0) break;
      if (fields != 1) $fatal(1, "step_model: unreadable line in %s", name);
      tail.push_back(value);
    end
    $fclose(fd);
  endtask

  // reset and the digital start edges, as in the deck
  initial begin
    #550 rst_n = 1'b1;
    #450;
    repeat (start_edges) begin
      preclock = 1'b1;
      #(preclock_ps / 2) preclock = 1'b0;
      #(preclock_ps / 2);
    end
    start_done = 1'b1;
  end

  // the closing edge follows a divider edge, and the train leads the next one by lead_ps
  initial begin
    real next_divided_ps, first_ps, rise_ps;
    wait (start_done);
    $fwrite(edges_file, "osc_segment %.6f %.9f %.6f\n", anchor_ps, anchor_phase, frequency_hz);
    @(posedge divided);
    next_divided_ps = divider.edge_ps(divider.division_end) + divider.retime_ps;
    #(close_after_ps) reference = 1'b1;
    #(reference_ps / 2) reference = 1'b0;
    first_ps = next_divided_ps - lead_ps;
    if (first_ps <= $realtime) $fatal(1, "step_model: the train's first edge falls before the closing edge ends");
    for (int k = 0; k < cycles; k++) begin
      rise_ps = first_ps + k * reference_ps + (k >= step_cycle ? step_ps : 0.0);
      #(rise_ps - $realtime) reference = 1'b1;
      if (k < tail.size()) supply_shift = tail[k];
      #(reference_ps / 2) reference = 1'b0;
    end
    #(reference_ps);
    $fclose(edges_file);
    $fclose(log_file);
    $display("step_model: done");
    $finish;
  end

  // the co-simulation's log: the reading sampled at falling edge k is written at edge k + 2 as cycle k
  int edges = 0;
  logic sign_d1 = 1'b0, sign_d2 = 1'b0, over_d1 = 1'b0, over_d2 = 1'b0;

  initial begin
    log_file = $fopen("cosim_log.csv", "w");
    if (log_file == 0) $fatal(1, "step_model: cannot write cosim_log.csv");
    $fwrite(log_file, "cycle,phase,code,sign,over,e_q,phi,dac_code,band,modulus,g,lock,lol\n");
  end

  always @(negedge logic_clock) if ($realtime > 0) begin
    if (edges >= 2)
      $fwrite(log_file, "%0d,%0d,%0d,%0d,%0d,%.8f,%.6f,%0d,%0d,%0d,%.5f,%0d,%0d\n",
              edges - 2, debug_phase, debug_code, sign_d2, over_d2,
              $itor(debug_e_q) / 16777216.0, $itor(debug_phi) / 65536.0,
              dac_code, band, modulus, $itor(debug_gain) / 65536.0, lock, lol);
    edges <= edges + 1;
    sign_d1 <= sign;
    sign_d2 <= sign_d1;
    over_d1 <= over;
    over_d2 <= over_d1;
  end

  // oscillator segments give its rising edges: edge n lies at anchor + (n - phase) / frequency
  always @(frequency_hz or anchor_ps or anchor_phase) if (start_done)
    $fwrite(edges_file, "osc_segment %.6f %.9f %.6f\n", anchor_ps, anchor_phase, frequency_hz);
  always @(posedge reference) $fwrite(edges_file, "ref_rise %.3f\n", $realtime);
  always @(negedge reference) $fwrite(edges_file, "ref_fall %.3f\n", $realtime);
  always @(posedge divided) $fwrite(edges_file, "div_rise %.3f\n", $realtime);

endmodule
