module devspread_ctrl (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               restart,

  // tdc readout
  input  logic [14:0]        tdc_state,
  input  logic [4:0]         tdc_count,
  input  logic               tdc_sign,
  input  logic               tdc_over,

  // monitor domain, unsynchronised
  input  logic [5:0]         mon_gray,
  input  logic               lor_async,

  // configuration and stored calibration, taken in START
  input  logic [28:0]        n_target,
  input  logic               spread_enable,
  input  logic               cal_stored,
  input  logic [3:0]         cal_band,
  input  logic [9:0]         cal_code,
  input  logic [23:0]        cal_gain,
  input  logic               cal_gain_settled,
  input  logic [23:0]        cal_kdco,
  input  logic [15:0]        cal_c0,
  input  logic [9:0]         lock_cycles,
  input  logic [15:0]        bias_wait_cycles,

  // analog controls and status
  output logic [3:0]         band,
  output logic [9:0]         dac_code,
  output logic [4:0]         modulus,
  output logic               byp,
  output logic               lock,
  output logic               lol,
  output logic               cal_fail,
  output logic               running,
  output logic [1:0]         triangle_quarter,
  output logic               spread_active,
  output logic               ref_toggle,
  output logic [2:0]         mon_increment,

  // calibration read-back
  output logic [3:0]         result_band,
  output logic [9:0]         result_code,
  output logic [23:0]        result_gain,
  output logic [23:0]        result_kdco,

  // debug
  output logic signed [10:0] debug_code,
  output logic               debug_code_valid,
  output logic signed [31:0] debug_e_q,
  output logic signed [23:0] debug_phi,
  output logic [23:0]        debug_gain,
  output logic [9:0]         debug_phase
);

  // K2 Kdco Kf = 2 pi 0.63 MHz, which puts the closed-loop -3 dB point near 0.95 MHz
  localparam logic [37:0] K2_NUMERATOR = 38'd83000 << 20;

  logic [23:0] k2;
  logic [31:0] feed_step;
  logic        k2_ready, feed_ready;

  logic [28:0] n_value;
  logic [11:0] spread_step;
  logic signed [1:0] slope;
  logic        at_top;

  logic [9:0]  phase;
  logic signed [10:0] code;
  logic        code_valid, sign_seen, over_seen;

  logic signed [27:0] error;
  logic signed [31:0] target_next;
  logic signed [31:0] error_used;
  logic signed [23:0] phi;
  logic signed [5:0]  count_step, fine_step;
  logic        wrapped;
  logic [1:0]  target_kind;
  logic signed [31:0] target_ahead;
  logic [23:0] gain, reciprocal;
  logic        at_rail, settled, gain_settled;
  logic        over_hold, over_hold_row;

  // reset released on the second falling edge
  logic reset_n;
  reset_sync #(.FALLING(1'b1)) reset_release (.clk(ref_clk), .rst_n, .sync_rst_n(reset_n));

  // loss of reference through two flops
  logic [1:0] lor_stages;
  logic       lor;
  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) lor_stages <= '0;
    else          lor_stages <= {lor_stages[0], lor_async};
  end
  assign lor = lor_stages[1];

  // configuration held from START. In START N is taken straight from the input, so that the
  // divisions and the modulator's N register load it at the edge that ends START.
  logic        taking_config, divide_load, gain_load, calibration_done, hold_modulus;
  logic        run_decode, run_cancel, run_filter, run_lock;
  logic [28:0] held_n;
  logic        held_spread;
  logic [9:0]  held_lock_cycles;
  logic [15:0] held_c0;
  logic [28:0] n_used;
  assign n_used = taking_config ? n_target : held_n;

  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      held_n           <= '0;
      held_spread      <= 1'b0;
      held_c0          <= '0;
      held_lock_cycles <= '0;
    end else if (taking_config) begin
      held_n           <= n_target;
      held_spread      <= spread_enable;
      held_c0          <= cal_c0;
      held_lock_cycles <= lock_cycles;
    end
  end

  // a restart waits for the triangle's top, so spread is never switched off below N
  logic [9:0]  preset_code;
  logic [23:0] kdco_measured, gain_calibrated;
  logic        divide_ready, gain_measured;
  assign divide_ready = k2_ready && feed_ready;

  sequencer start_sequence (
    .clk(ref_clk), .rst_n(reset_n), .restart, .restart_allowed(!spread_active || at_top), .lor,
    .cal_stored, .n_target(n_used), .cal_band, .cal_code, .bias_wait_cycles,
    .mon_increment, .divide_ready, .reading_sign(sign_seen), .reading_over(over_seen), .reading_code(code),
    .band, .code(preset_code), .kdco(kdco_measured), .gain_preset(gain_calibrated), .gain_measured, .byp, .cal_fail, .hold_modulus,
    .taking_config, .divide_load, .gain_load, .calibration_done,
    .running, .run_decode, .run_cancel, .run_filter, .run_lock
  );

  // reference divided by two for the watchdog
  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) ref_toggle <= 1'b0;
    else          ref_toggle <= ~ref_toggle;
  end

  // mon_clk edges per reference cycle from the Gray count
  logic [5:0] gray_stage, gray_sync, mon_count, mon_previous;
  always_comb begin
    for (int i = 0; i < 6; i++) mon_count[i] = ^(gray_sync >> i);
  end

  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      gray_stage    <= '0;
      gray_sync     <= '0;
      mon_previous  <= '0;
      mon_increment <= '0;
    end else begin
      gray_stage    <= mon_gray;
      gray_sync     <= gray_stage;
      mon_previous  <= mon_count;
      mon_increment <= 3'(mon_count - mon_previous);
    end
  end

  // calibration read-back, the code and gain followed while locked
  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      result_band <= '0;
      result_code <= '0;
      result_gain <= '0;
      result_kdco <= '0;
    end else if (taking_config) begin
      result_band <= cal_band;
      result_code <= cal_code;
      result_gain <= cal_gain;
      result_kdco <= cal_kdco;
    end else if (calibration_done) begin
      result_band <= band;
      result_code <= preset_code;
      result_gain <= gain_calibrated;
      result_kdco <= kdco_measured;
    end else if (lock) begin
      result_band <= band;
      result_code <= dac_code;
      result_gain <= gain;
    end
  end

  // loop gain and slope feed, both divisions held in load through START, and loaded again with
  // the measured gain after calibration
  logic [23:0] kdco_used;
  assign kdco_used = taking_config ? cal_kdco : kdco_measured;

  serial_divider #(.NUMERATOR(38), .DENOMINATOR(24), .QUOTIENT(24)) k2_divider (
    .clk(ref_clk), .rst_n(reset_n), .load(divide_load),
    .numerator(K2_NUMERATOR), .denominator(kdco_used),
    .quotient(k2), .ready(k2_ready)
  );

  // f_ref step / Kdco with step = N/160000, as N * 625 / (2 Kdco)
  serial_divider #(.NUMERATOR(39), .DENOMINATOR(25), .QUOTIENT(32)) feed_divider (
    .clk(ref_clk), .rst_n(reset_n), .load(divide_load),
    .numerator({10'd0, n_used} * 39'd625), .denominator({kdco_used, 1'b0}),
    .quotient(feed_step), .ready(feed_ready)
  );

  logic signed [31:0] feed;
  always_comb begin
    case (slope)
      2'sd1:   feed = $signed(feed_step);
      -2'sd1:  feed = -$signed(feed_step);
      default: feed = '0;
    endcase
  end

  assign spread_active = running && held_spread;

  spread_triangle triangle (
    .clk(ref_clk), .rst_n(reset_n),
    .enable(spread_active),
    .n_target(n_used), .n_value, .step(spread_step), .slope,
    .quarter(triangle_quarter), .at_top
  );

  // excitation near integer N, from the held configuration through a flop, so that like N it
  // reaches the modulator from a register
  logic excite;
  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) excite <= 1'b0;
    else          excite <= !held_spread && (held_n[23:16] == 8'h00 || held_n[23:16] == 8'hff);
  end

  mash2 modulator (
    .clk(ref_clk), .rst_n(reset_n),
    .n_value, .excite, .hold(hold_modulus), .c0(held_c0), .modulus, .error, .target_next
  );

  tdc_decode decoder (
    .clk(ref_clk), .rst_n(reset_n), .enable(run_decode),
    .state(tdc_state), .count(tdc_count), .sign(tdc_sign), .over(tdc_over),
    .phase, .code, .valid(code_valid), .sign_seen, .over_seen, .count_step, .fine_step, .wrapped
  );

  qnc_lms canceller (
    .clk(ref_clk), .rst_n(reset_n),
    .load(gain_load), .preset_settled(cal_stored && cal_gain_settled || gain_measured), .run(run_cancel),
    .gain_preset(taking_config ? cal_gain : gain_calibrated), .c0(held_c0),
    .count_step, .fine_step, .wrapped, .code_valid, .sign_seen, .over_seen, .settled, .error, .target_next,
    .phi, .target_kind, .target_ahead, .reciprocal, .error_used, .gain, .gain_settled
  );

  // an over-range reading in lock holds the filter, and the lock detector skips its row. In
  // pull-in it still enters as 4 periods, which pull-in needs.
  assign over_hold = over_seen && lock;

  loop_filter filter (
    .clk(ref_clk), .rst_n(reset_n), .run(run_filter), .hold(over_hold),
    .preset_code, .count_step, .fine_step, .wrapped, .sign(sign_seen), .target_kind, .target_ahead, .reciprocal,
    .k2, .feed,
    .dac_code, .at_rail
  );

  // lock is judged on the registered row, a cycle after the DAC code
  lock_detect detector (
    .clk(ref_clk), .rst_n(reset_n), .lor, .run(run_lock),
    .phi(debug_phi), .phi_valid(debug_code_valid), .skip(over_hold_row), .at_rail, .gain_settled, .lock_cycles(held_lock_cycles),
    .lock, .lol, .settled
  );

  // debug row
  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      debug_code       <= '0;
      debug_code_valid <= 1'b0;
      debug_e_q        <= '0;
      debug_phi        <= '0;
      debug_gain       <= '0;
      debug_phase      <= '0;
      over_hold_row    <= 1'b0;
    end else begin
      debug_code       <= code;
      debug_code_valid <= running && code_valid;
      debug_e_q        <= error_used;
      debug_phi        <= phi;
      debug_gain       <= gain;
      debug_phase      <= phase;
      over_hold_row    <= over_hold;
    end
  end

endmodule
