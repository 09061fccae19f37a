module sequencer #(
  parameter int SETTLE = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic        restart_allowed,
  input  logic        lor,

  // configuration, taken in START
  input  logic        cal_stored,
  input  logic [28:0] n_target,
  input  logic [3:0]  cal_band,
  input  logic [9:0]  cal_code,
  input  logic [15:0] bias_wait_cycles,

  input  logic [2:0]  mon_increment,
  input  logic        divide_ready,

  // flags of the TDC reading captured at the last edge
  input  logic        reading_sign,
  input  logic        reading_over,
  input  logic [10:0] reading_code,

  output logic [3:0]  band,
  output logic [9:0]  code,
  output logic [23:0] kdco,
  output logic [23:0] gain_preset,
  output logic        gain_measured,
  output logic        byp,
  output logic        cal_fail,
  output logic        hold_modulus,

  // registered mode flags
  output logic        taking_config,
  output logic        divide_load,
  output logic        gain_load,
  output logic        calibration_done,
  output logic        running,
  output logic        run_decode,
  output logic        run_cancel,
  output logic        run_filter,
  output logic        run_lock
);

  // raw TDC steps in one reference period at tt (30 ps), the gain preset before it is scaled
  // by the target period
  localparam logic [49:0] GAIN_NUMERATOR = 50'd667 << 40;
  // 2^8 Hz per LSB for each count of difference between the two 256-cycle counts
  localparam logic [19:0] KDCO_SCALE = 20'd1041667;
  localparam int          REF_CLEAN = 16;
  // one sweep of the divider edge round the reference period takes N / (held word - N) cycles,
  // at most 4N, and the step measurement may need a second sweep
  localparam int          ALIGN_LIMIT = 256;

  typedef enum logic [3:0] {START, BIAS, MEASURE, SLOPE, DIVIDE, PRESET, ACQUIRE, ALIGN, RUN, REF_WAIT, FAIL} state_t;
  state_t state, state_next;

  logic [15:0] wait_count, held_bias_wait;
  logic        bias_done, restart_pending, use_stored, calibrated;

  // measurement steps: 0 to 3 the band bits from the top, 4 and 5 the band and its neighbour,
  // 6 and 7 the gain counts at codes 128 and 896
  logic [2:0]  step;
  logic [8:0]  window_count, window_last;
  logic [10:0] count, count_final;
  logic [10:0] count_low, count_high;
  logic [32:0] distance_kept;
  logic        window_end;
  logic [3:0]  trial_bit;
  assign trial_bit = 4'b1000 >> step[1:0];

  assign count_final = count + 11'(mon_increment);
  assign window_end  = state == MEASURE && window_count == window_last;

  always_comb begin
    case (step)
      3'd0, 3'd1, 3'd2, 3'd3: window_last = 9'(SETTLE + 32 - 1);
      3'd4, 3'd5:             window_last = 9'(SETTLE + 64 - 1);
      default:                window_last = 9'(SETTLE + 256 - 1);
    endcase
  end

  // target counts: 2N in 32 cycles, 4N in 64, 16N in 256. They take N from a flop, a cycle
  // after START, because the configuration flag's mux otherwise started their slowest path.
  logic [28:0] n_counted;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) n_counted <= '0;
    else        n_counted <= n_target;
  end

  logic        too_fast;
  logic [32:0] distance;
  logic signed [33:0] distance_signed;
  assign too_fast        = {count_final, 23'd0} > {5'd0, n_counted};
  assign distance_signed = $signed({1'b0, count_final, 22'd0}) - $signed({5'd0, n_counted});
  assign distance        = distance_signed[33] ? 33'(-distance_signed) : 33'(distance_signed);

  // |distance| >= kept as two sums of the count, N and the kept distance, without the magnitude
  logic signed [34:0] above_kept, below_kept;
  logic               farther;
  assign above_kept = $signed({2'b00, count_final, 22'd0}) - $signed({6'd0, n_counted}) - $signed({2'b00, distance_kept});
  assign below_kept = $signed({2'b00, count_final, 22'd0}) - $signed({6'd0, n_counted}) + $signed({2'b00, distance_kept})
                    - 35'sd1;
  assign farther    = !above_kept[34] || below_kept[34];

  // chord slope and the linear estimate of the code
  logic signed [11:0] slope;
  logic signed [19:0] below_low;
  logic [19:0]        below_magnitude;
  logic               target_below;
  logic [30:0]        kdco_product;
  assign slope           = $signed({1'b0, count_high}) - $signed({1'b0, count_low});
  assign below_low       = $signed({3'd0, n_counted[28:12]}) - $signed({1'b0, count_low, 8'd0});
  assign below_magnitude = below_low[19] ? 20'(-below_low) : 20'(below_low);
  assign kdco_product    = 31'(slope[10:0]) * 31'(KDCO_SCALE);

  logic [18:0] offset_quotient;
  logic        offset_ready;
  serial_divider #(.NUMERATOR(30), .DENOMINATOR(11), .QUOTIENT(19)) offset_divider (
    .clk, .rst_n, .load(state == SLOPE),
    .numerator(30'(below_magnitude) * 30'd768), .denominator(slope[10:0]),
    .quotient(offset_quotient), .ready(offset_ready)
  );

  // g = 667 / N, loaded with the configuration
  logic        gain_ready;
  logic [23:0] gain_nominal;
  serial_divider #(.NUMERATOR(50), .DENOMINATOR(29), .QUOTIENT(24)) gain_divider (
    .clk, .rst_n, .load(taking_config),
    .numerator(GAIN_NUMERATOR), .denominator(n_target),
    .quotient(gain_nominal), .ready(gain_ready)
  );

  // g from the TDC step measured during the sweep, which replaces the nominal preset once ready
  logic        gauge_clear, gauge_sample, first_run_seen, gauge_ready, gauge_load, gain_gauged;
  logic [23:0] gauge_gain;
  assign gauge_clear = state == START || state == PRESET;
  step_gauge gauge (
    .clk, .rst_n, .clear(gauge_clear), .sample(gauge_sample),
    .reading_sign, .reading_over, .reading_code, .n_target, .gain_nominal,
    .first_run_seen, .gain(gauge_gain), .ready(gauge_ready)
  );
  assign gain_preset  = gain_gauged ? gauge_gain : gain_nominal;
  assign gain_measured = gain_gauged;

  logic [11:0] offset_rounded;
  logic signed [12:0] code_estimate;
  logic               code_reachable;
  assign offset_rounded = 12'((20'(offset_quotient) + 20'd128) >> 8);
  assign code_estimate  = target_below ? 13'sd128 - $signed({1'b0, offset_rounded})
                                       : 13'sd128 + $signed({1'b0, offset_rounded});
  assign code_reachable = code_estimate >= 0 && code_estimate <= 13'sd1023;

  // next state
  logic restart_now, wait_over;
  assign restart_now = (restart || restart_pending) && restart_allowed;
  assign wait_over   = wait_count >= held_bias_wait || bias_done;

  // loop start after a search. From ACQUIRE the divider counts a fixed word 0.25 to 1.25 periods
  // above N, so its edge sweeps later and no word changes while it passes a falling edge. The
  // TDC then reads the reference first throughout, and the first reading back in range has the
  // divider edge one to two sweep steps behind the reference edge. The loop and the modulator's
  // word start on the next edge, from flags already in flops.
  logic       sign_before, over_before, entering, sweeping, align_timeout, release_word;
  logic [1:0] held_edges;
  assign entering      = !reading_over && reading_sign && (over_before || !sign_before);
  assign align_timeout = wait_count == 16'(ALIGN_LIMIT - 1);

  always_comb begin
    state_next = state;
    if (restart_now && state != START) state_next = START;
    else begin
      case (state)
        START:    state_next = BIAS;
        BIAS: begin
          if (use_stored) begin
            // the loop starts on the edge that completes both quotients
            if (wait_over && divide_ready) state_next = RUN;
          end else if (wait_over) state_next = MEASURE;
        end
        MEASURE:  if (lor) state_next = REF_WAIT;
                  else if (window_end && step == 3'd7) state_next = SLOPE;
        SLOPE:    if (lor) state_next = REF_WAIT;
                  else if (slope <= 0) state_next = FAIL;
                  else state_next = DIVIDE;
        DIVIDE:   if (lor) state_next = REF_WAIT;
                  else if (offset_ready && gain_ready) state_next = PRESET;
        PRESET:   if (lor) state_next = REF_WAIT;
                  else if (!code_reachable) state_next = FAIL;
                  else state_next = ACQUIRE;
        ACQUIRE:  if (lor) state_next = REF_WAIT;
                  else if (divide_ready) state_next = ALIGN;
        ALIGN:    if (lor) state_next = REF_WAIT;
                  else if (release_word) state_next = RUN;
        RUN:      if (lor) state_next = REF_WAIT;
        REF_WAIT: if (!lor && wait_count == 16'(REF_CLEAN - 1)) begin
                    if (!calibrated)    state_next = MEASURE;
                    else if (use_stored) state_next = RUN;
                    else                state_next = ALIGN;
                  end
        default: ;
      endcase
    end
  end

  // mode flags leave from flops. The run flag has one copy for each part of the datapath,
  // because a single flop fanning out to the whole loop set the slowest path. Each copy has its
  // own kept process, since Yosys merges identical flops otherwise.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= START;
      taking_config    <= 1'b1;
      divide_load      <= 1'b1;
      gain_load        <= 1'b1;
      calibration_done <= 1'b0;
      running          <= 1'b0;
    end else begin
      state            <= state_next;
      taking_config    <= state_next == START;
      divide_load      <= state_next == START || state_next == PRESET;
      gain_load        <= state_next == START || state_next == PRESET || gauge_load;
      calibration_done <= state == PRESET && state_next == ACQUIRE;
      running          <= state_next == RUN;
    end
  end

  logic run_copy_decode, run_copy_cancel, run_copy_filter, run_copy_lock;
  (* keep *) always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) run_copy_decode <= 1'b0; else run_copy_decode <= state_next == RUN;
  (* keep *) always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) run_copy_cancel <= 1'b0; else run_copy_cancel <= state_next == RUN;
  (* keep *) always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) run_copy_filter <= 1'b0; else run_copy_filter <= state_next == RUN;
  (* keep *) always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) run_copy_lock <= 1'b0; else run_copy_lock <= state_next == RUN;

  // the measured gain is loaded once after a search, while the LMS still waits for the phase.
  // The flag falls on the edge into START or PRESET, because the LMS takes it with the preset
  // loaded on the next edge.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gain_gauged <= 1'b0;
      gauge_load  <= 1'b0;
    end else begin
      gauge_load <= 1'b0;
      if (gauge_clear || state_next == START || state_next == PRESET) gain_gauged <= 1'b0;
      else if (gauge_ready && !gain_gauged) begin
        gain_gauged <= 1'b1;
        gauge_load  <= 1'b1;
      end
    end
  end

  // loop start flags
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sign_before <= 1'b0;
      over_before <= 1'b0;
      sweeping    <= 1'b0;
      held_edges  <= '0;
    end else begin
      sign_before <= reading_sign;
      over_before <= reading_over;
      sweeping    <= state_next == ACQUIRE || state_next == ALIGN;
      held_edges  <= !hold_modulus ? 2'd0 : (held_edges == 2'd3) ? held_edges : held_edges + 2'd1;
    end
  end

  // A reading counts only once the held word has been counted, three edges after the first,
  // because the modulator's own words move the edge by up to two periods. The TDC pins feed no
  // logic before their flops, since they settle less than a nanosecond before the edge at ss.
  // The loop waits for the entry that closes the step measurement's sweep, at most one sweep
  // later.
  assign release_word = state == ALIGN && (align_timeout || (entering && held_edges == 2'd3 && first_run_seen));
  assign hold_modulus = sweeping && !release_word;
  assign gauge_sample = sweeping && held_edges == 2'd3;

  assign run_decode = run_copy_decode;
  assign run_cancel = run_copy_cancel;
  assign run_filter = run_copy_filter;
  assign run_lock   = run_copy_lock;

  // counts, band, code and the bias wait
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      wait_count      <= '0;
      held_bias_wait  <= '0;
      band            <= '0;
      code            <= 10'd512;
      byp             <= 1'b1;
      bias_done       <= 1'b0;
      restart_pending <= 1'b0;
      use_stored      <= 1'b0;
      calibrated      <= 1'b0;
      cal_fail        <= 1'b0;
      step            <= '0;
      window_count    <= '0;
      count           <= '0;
      count_low       <= '0;
      count_high      <= '0;
      distance_kept   <= '0;
      target_below    <= 1'b0;
      kdco            <= '0;
    end else if (restart_now && state != START) begin
      restart_pending <= 1'b0;
      cal_fail        <= 1'b0;
    end else begin
      if (restart && state != START) restart_pending <= 1'b1;
      case (state)
        START: begin
          band           <= cal_stored ? cal_band : 4'd8;
          code           <= cal_stored ? cal_code : 10'd512;
          wait_count     <= '0;
          held_bias_wait <= bias_wait_cycles;
          byp            <= !bias_done && bias_wait_cycles != 0;
          use_stored     <= cal_stored;
          calibrated     <= cal_stored;
          step           <= '0;
          window_count   <= '0;
          count          <= '0;
        end
        BIAS: begin
          if (wait_count < held_bias_wait && !bias_done) wait_count <= wait_count + 16'd1;
          if (state_next != BIAS) bias_done <= 1'b1;
        end
        MEASURE: begin
          window_count <= window_count + 9'd1;
          if (window_count >= 9'(SETTLE)) count <= count_final;
          if (window_end) begin
            window_count <= '0;
            count        <= '0;
            step         <= step + 3'd1;
            case (step)
              // binary search, the band number rising as the frequency falls
              3'd0, 3'd1, 3'd2, 3'd3: begin
                band <= (too_fast ? band : band & ~trial_bit) | (trial_bit >> 1);
                // the slowest band has no neighbour to compare
                if (step == 3'd3 && band == 4'd15 && too_fast) begin
                  step <= 3'd6;
                  code <= 10'd128;
                end
              end
              3'd4: begin
                distance_kept <= distance;
                band          <= band + 4'd1;
              end
              3'd5: begin
                if (farther) band <= band - 4'd1;
                code <= 10'd128;
              end
              3'd6: begin
                count_low <= count_final;
                code      <= 10'd896;
              end
              default: count_high <= count_final;
            endcase
          end
        end
        SLOPE: begin
          target_below <= below_low[19];
          kdco         <= 24'(kdco_product >> 8);
        end
        PRESET: if (code_reachable) code <= 10'(code_estimate);
        ALIGN: wait_count <= wait_count + 16'd1;
        REF_WAIT: begin
          if (lor) wait_count <= '0;
          else if (wait_count == 16'(REF_CLEAN - 1)) begin
            wait_count <= '0;
            if (!calibrated) begin
              band         <= 4'd8;
              code         <= 10'd512;
              step         <= '0;
              window_count <= '0;
              count        <= '0;
            end
          end else wait_count <= wait_count + 16'd1;
        end
        default: ;
      endcase

      if ((state_next == REF_WAIT || state_next == ALIGN) && state_next != state) wait_count <= '0;
      if (state_next == FAIL) cal_fail <= 1'b1;
      if (state_next == RUN) begin
        calibrated <= 1'b1;
        byp        <= 1'b0;
      end
    end
  end

endmodule
