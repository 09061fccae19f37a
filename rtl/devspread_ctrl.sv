module devspread_ctrl (
  input  logic               ref_clk,
  input  logic               rst_n,

  // tdc readout
  input  logic [14:0]        tdc_state,
  input  logic [4:0]         tdc_count,
  input  logic               tdc_sign,
  input  logic               tdc_over,
  input  logic               lor,

  // configuration and stored calibration
  input  logic [28:0]        n_target,
  input  logic               spread_enable,
  input  logic [3:0]         cal_band,
  input  logic [9:0]         cal_code,
  input  logic [23:0]        cal_gain,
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

  // debug
  output logic signed [10:0] debug_code,
  output logic               debug_code_valid,
  output logic signed [31:0] debug_e_q,
  output logic signed [23:0] debug_phi,
  output logic [23:0]        debug_gain,
  output logic [9:0]         debug_phase
);

  // K2 Kdco Kf = 2 pi 0.68 MHz
  localparam logic [37:0] K2_NUMERATOR = 38'd73700 << 20;
  localparam int          REF_CLEAN    = 16;

  typedef enum logic [2:0] {START, BIAS, RUN, REF_WAIT} state_t;
  state_t     state;
  logic [15:0] wait_count;
  logic        lor_seen;

  logic [23:0] k2;
  logic [31:0] feed_step;
  logic        k2_ready, feed_ready;

  logic [28:0] n_value;
  logic [11:0] spread_step;
  logic signed [1:0] slope;

  logic [9:0]  phase;
  logic signed [10:0] code;
  logic        code_valid, sign_seen, over_seen;

  logic signed [27:0] error;
  logic signed [31:0] error_used;
  logic signed [23:0] phi;
  logic signed [10:0] code_used;
  logic [1:0]  target_kind;
  logic signed [31:0] target_ahead;
  logic [23:0] gain, reciprocal;
  logic        at_rail, settled;

  logic running;
  assign running = state == RUN;

  // reset released on the second falling edge
  logic reset_n;
  reset_sync #(.FALLING(1'b1)) reset_release (.clk(ref_clk), .rst_n, .sync_rst_n(reset_n));

  // sequencer
  always_ff @(negedge ref_clk or negedge reset_n) begin
    if (!reset_n) begin
      state      <= START;
      wait_count <= '0;
      band       <= '0;
      byp        <= 1'b1;
      lor_seen   <= 1'b0;
    end else begin
      lor_seen <= lor;
      case (state)
        START: begin
          band       <= cal_band;
          wait_count <= '0;
          byp        <= bias_wait_cycles != 0;
          state      <= BIAS;
        end
        BIAS: begin
          if (wait_count < bias_wait_cycles) wait_count <= wait_count + 16'd1;
          byp <= wait_count + 16'd1 < bias_wait_cycles;
          // the loop starts on the edge that completes both quotients
          if (wait_count >= bias_wait_cycles && k2_ready && feed_ready) begin
            state <= RUN;
          end
        end
        RUN: begin
          if (lor_seen) begin
            state      <= REF_WAIT;
            wait_count <= '0;
          end
        end
        default: begin
          if (lor_seen) wait_count <= '0;
          else if (wait_count == 16'(REF_CLEAN - 1)) begin
            band  <= cal_band;
            state <= RUN;
          end else wait_count <= wait_count + 16'd1;
        end
      endcase
    end
  end

  // loop gain and slope feed, both divisions held in load through START
  logic divide_load;
  assign divide_load = state == START;

  serial_divider #(.NUMERATOR(38), .DENOMINATOR(24), .QUOTIENT(24)) k2_divider (
    .clk(ref_clk), .rst_n(reset_n), .load(divide_load),
    .numerator(K2_NUMERATOR), .denominator(cal_kdco),
    .quotient(k2), .ready(k2_ready)
  );

  // f_ref step / Kdco with step = N/160000, as N * 625 / (2 Kdco)
  serial_divider #(.NUMERATOR(39), .DENOMINATOR(25), .QUOTIENT(32)) feed_divider (
    .clk(ref_clk), .rst_n(reset_n), .load(divide_load),
    .numerator({10'd0, n_target} * 39'd625), .denominator({cal_kdco, 1'b0}),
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

  spread_triangle triangle (
    .clk(ref_clk), .rst_n(reset_n),
    .enable(running && spread_enable),
    .n_target, .n_value, .step(spread_step), .slope
  );

  // excitation near integer N
  logic excite;
  assign excite = !spread_enable && (n_target[23:16] == 8'h00 || n_target[23:16] == 8'hff);

  mash2 modulator (
    .clk(ref_clk), .rst_n(reset_n),
    .n_value, .excite, .modulus, .error
  );

  tdc_decode decoder (
    .clk(ref_clk), .rst_n(reset_n), .enable(running),
    .state(tdc_state), .count(tdc_count), .sign(tdc_sign), .over(tdc_over),
    .phase, .code, .valid(code_valid), .sign_seen, .over_seen
  );

  qnc_lms canceller (
    .clk(ref_clk), .rst_n(reset_n),
    .load(state == START), .run(running),
    .gain_preset(cal_gain), .c0(cal_c0),
    .code, .code_valid, .sign_seen, .over_seen, .settled, .error,
    .phi, .code_used, .target_kind, .target_ahead, .reciprocal, .error_used, .gain
  );

  loop_filter filter (
    .clk(ref_clk), .rst_n(reset_n), .run(running),
    .preset_code(cal_code), .code(code_used), .target_kind, .target_ahead, .reciprocal,
    .k2, .feed,
    .dac_code, .at_rail
  );

  // lock is judged on the registered row, a cycle after the DAC code
  lock_detect detector (
    .clk(ref_clk), .rst_n(reset_n), .lor, .run(running),
    .phi(debug_phi), .phi_valid(debug_code_valid), .at_rail, .lock_cycles,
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
    end else begin
      debug_code       <= code;
      debug_code_valid <= running && code_valid;
      debug_e_q        <= error_used;
      debug_phi        <= phi;
      debug_gain       <= gain;
      debug_phase      <= phase;
    end
  end

endmodule
