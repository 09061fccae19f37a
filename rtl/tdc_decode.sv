module tdc_decode (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic [14:0]        state,
  input  logic [4:0]         count,
  input  logic               sign,
  input  logic               over,
  output logic [9:0]         phase,
  output logic signed [10:0] code,
  output logic               valid,
  output logic               sign_seen,
  output logic               over_seen,
  output logic signed [5:0]  count_step,
  output logic signed [5:0]  fine_step,
  output logic               wrapped
);

  localparam int STAGES = 15;
  localparam int RANGE  = 960;

  logic [14:0] state_q;
  logic [4:0]  count_q, count_before;
  logic [4:0]  fine_before, ring_phase;
  logic        sign_q, over_q, have_base;
  logic signed [11:0] base, base_less_range;

  // capture
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q         <= '0;
      count_q         <= '0;
      sign_q          <= 1'b0;
      over_q          <= 1'b0;
      have_base       <= 1'b0;
      base            <= '0;
      base_less_range <= -12'(RANGE);
      count_before    <= '0;
      fine_before     <= '0;
    end else begin
      state_q         <= state;
      count_q         <= count;
      sign_q          <= sign;
      over_q          <= over;
      have_base       <= enable;
      base            <= $signed({2'b00, phase});
      base_less_range <= $signed({2'b00, phase}) - 12'(RANGE);
      count_before    <= count_q;
      fine_before     <= ring_phase;
    end
  end

  function automatic int wrap(input int stage);
    return (stage + 2 * STAGES) % STAGES;
  endfunction

  // unstable stages
  logic [14:0] candidate, middle, isolated;
  always_comb begin
    for (int i = 0; i < STAGES; i++) begin
      candidate[i] = state_q[i] == state_q[wrap(i - 1)];
    end
    for (int i = 0; i < STAGES; i++) begin
      middle[i]   = candidate[i] & candidate[wrap(i - 1)] & candidate[wrap(i + 1)];
      isolated[i] = candidate[i] & ~candidate[wrap(i - 1)] & ~candidate[wrap(i + 1)];
    end
  end

  // a misread stage adds two neighbouring candidates. the isolated one is then the
  // edge, and a run of three has the edge in its middle.
  function automatic logic [14:0] lowest(input logic [14:0] bits);
    logic [14:0] seen;
    for (int i = 0; i < STAGES; i++) seen[i] = |(bits & ((15'd1 << i) - 15'd1));
    return bits & ~seen;
  endfunction

  logic [14:0] chosen, lowest_middle, lowest_isolated, lowest_candidate;
  assign lowest_middle    = lowest(middle);
  assign lowest_isolated  = lowest(isolated);
  assign lowest_candidate = lowest(candidate);
  always_comb begin
    if (|middle)        chosen = lowest_middle;
    else if (|isolated) chosen = lowest_isolated;
    else                chosen = lowest_candidate;
  end

  // s0 of the clean state is inferred from three stages opposite the edge, so that
  // one misread stage moves the phase by one step at most.
  logic [14:0] first_half;
  logic [14:0] phase_bits [5];
  always_comb begin
    logic level;
    logic [4:0] value;
    for (int i = 0; i < STAGES; i++) begin
      level = (state_q[wrap(i + 6)] & ~state_q[wrap(i + 7)])
            | (state_q[wrap(i + 6)] & state_q[wrap(i + 8)])
            | (~state_q[wrap(i + 7)] & state_q[wrap(i + 8)]);
      first_half[i] = level ^ ((i != 0) && (i % 2 == 0));
      value = 5'(wrap(i - 1) + (first_half[i] ? 0 : STAGES));
      for (int b = 0; b < 5; b++) phase_bits[b][i] = chosen[i] & value[b];
    end
    for (int b = 0; b < 5; b++) ring_phase[b] = |phase_bits[b];
  end

  // phase and its increase since the last reading, both ways round
  logic [9:0] whole;
  assign whole = {count_q, 5'd0} - {4'd0, count_q, 1'b0};
  assign phase = whole + {5'd0, ring_phase};

  logic signed [11:0] forward, forward_wrapped, backward, backward_wrapped;
  assign forward          = $signed({2'b00, phase}) - base;
  assign forward_wrapped  = $signed({2'b00, phase}) - base_less_range;
  assign backward         = base - $signed({2'b00, phase});
  assign backward_wrapped = base_less_range - $signed({2'b00, phase});

  always_comb begin
    if (sign_q) code = 11'(forward[11] ? forward_wrapped : forward);
    else        code = 11'(backward[11] || backward == 0 ? backward : backward_wrapped);
  end

  // the increase again in parts, 30 (count - count before) + (fine - fine before) + 960 when
  // negative, signed by the window, so that the count's share can be multiplied while the
  // ring is still being decoded
  logic signed [5:0] count_up, count_down;
  assign count_up   = $signed({1'b0, count_q}) - $signed({1'b0, count_before});
  assign count_down = $signed({1'b0, count_before}) - $signed({1'b0, count_q});
  assign count_step = !valid ? 6'sd0 : sign_q ? count_up : count_down;

  // the fine step and the wrap are formed for every candidate stage and both halves from
  // registers, so that the decode only selects them. exactly one stage is chosen, because an
  // odd ring always holds at least one candidate.
  logic signed [5:0] fine_choice [STAGES][2];
  logic              below_choice [STAGES][2];
  always_comb begin
    logic signed [5:0] difference;
    for (int i = 0; i < STAGES; i++) begin
      for (int h = 0; h < 2; h++) begin
        difference         = 6'(wrap(i - 1) + h * STAGES) - $signed({1'b0, fine_before});
        fine_choice[i][h]  = !valid ? 6'sd0 : sign_q ? difference : -difference;
        below_choice[i][h] = 5'(wrap(i - 1) + h * STAGES) < fine_before;
      end
    end
  end

  logic signed [5:0] fine_selected;
  logic              fine_below;
  always_comb begin
    fine_selected = '0;
    fine_below    = 1'b0;
    for (int i = 0; i < STAGES; i++) begin
      fine_selected = fine_selected | ({6{chosen[i]}} & (first_half[i] ? fine_choice[i][0] : fine_choice[i][1]));
      fine_below    = fine_below | (chosen[i] & (first_half[i] ? below_choice[i][0] : below_choice[i][1]));
    end
  end
  assign fine_step = fine_selected;
  assign wrapped   = valid && (count_q < count_before || (count_q == count_before && fine_below));

  // an over-range reading is only a base
  assign valid     = have_base & ~over_q;
  assign sign_seen = sign_q;
  assign over_seen = over_q;

endmodule
