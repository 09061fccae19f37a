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

  // the step choices load the sign and the valid flag 180 times, so they take copies of their
  // own. Each copy has its own kept process, since Yosys merges identical flops otherwise.
  logic sign_choice, over_choice, base_choice, valid_choice;
  (* keep *) always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) sign_choice <= 1'b0; else sign_choice <= sign;
  (* keep *) always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) over_choice <= 1'b0; else over_choice <= over;
  (* keep *) always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) base_choice <= 1'b0; else base_choice <= enable;
  assign valid_choice = base_choice & ~over_choice;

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

  // s0 of the clean state is inferred from three stages opposite the edge, so that
  // one misread stage moves the phase by one step at most.
  logic [14:0] first_half;
  always_comb begin
    logic level;
    for (int i = 0; i < STAGES; i++) begin
      level = (state_q[wrap(i + 6)] & ~state_q[wrap(i + 7)])
            | (state_q[wrap(i + 6)] & state_q[wrap(i + 8)])
            | (~state_q[wrap(i + 7)] & state_q[wrap(i + 8)]);
      first_half[i] = level ^ ((i != 0) && (i % 2 == 0));
    end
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
  // registers, so that the decode only selects them. an odd ring always holds at least one
  // candidate, so one stage is always chosen.
  logic signed [5:0] fine_choice [STAGES][2];
  logic              below_choice [STAGES][2];
  always_comb begin
    logic signed [5:0] up, down;
    for (int i = 0; i < STAGES; i++) begin
      for (int h = 0; h < 2; h++) begin
        up                 = 6'(wrap(i - 1) + h * STAGES) - $signed({1'b0, fine_before});
        down               = $signed({1'b0, fine_before}) - 6'(wrap(i - 1) + h * STAGES);
        fine_choice[i][h]  = !valid_choice ? 6'sd0 : sign_choice ? up : down;
        below_choice[i][h] = 5'(wrap(i - 1) + h * STAGES) < fine_before;
      end
    end
  end

  // a misread stage adds two neighbouring candidates. the isolated one is then the edge, and a
  // run of three has the edge in its middle. For each kind the lowest marked stage is found by a
  // tree of selections four deep, and the kind is chosen last.
  logic [11:0] choice [STAGES];
  always_comb begin
    for (int i = 0; i < STAGES; i++) begin
      choice[i] = first_half[i] ? {5'(wrap(i - 1)), below_choice[i][0], fine_choice[i][0]}
                                : {5'(wrap(i - 1) + STAGES), below_choice[i][1], fine_choice[i][1]};
    end
  end

  logic [11:0] picked_kind [3];
  logic        marked_kind [3];
  always_comb begin
    logic [14:0] marked;
    logic [11:0] value [16];
    logic        any [16];
    for (int kind = 0; kind < 3; kind++) begin
      marked = (kind == 0) ? middle : (kind == 1) ? isolated : candidate;
      for (int i = 0; i < STAGES; i++) begin
        any[i]   = marked[i];
        value[i] = choice[i];
      end
      any[15]   = 1'b0;
      value[15] = '0;
      for (int width = 1; width < 16; width *= 2) begin
        for (int i = 0; i < 16; i += 2 * width) begin
          value[i] = any[i] ? value[i] : value[i + width];
          any[i]   = any[i] | any[i + width];
        end
      end
      picked_kind[kind] = value[0];
      marked_kind[kind] = any[0];
    end
  end

  logic [11:0] picked;
  assign picked     = marked_kind[0] ? picked_kind[0] : marked_kind[1] ? picked_kind[1] : picked_kind[2];
  assign ring_phase = picked[11:7];

  assign fine_step = picked[5:0];
  assign wrapped   = valid && (count_q < count_before || (count_q == count_before && picked[6]));

  // an over-range reading is only a base
  assign valid     = have_base & ~over_q;
  assign sign_seen = sign_q;
  assign over_seen = over_q;

endmodule
