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
  output logic               over_seen
);

  localparam int STAGES = 15;
  localparam int RANGE  = 960;

  logic [14:0] state_q;
  logic [4:0]  count_q;
  logic        sign_q, over_q, have_base;
  logic [9:0]  phase_base;

  // capture
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q    <= '0;
      count_q    <= '0;
      sign_q     <= 1'b0;
      over_q     <= 1'b0;
      have_base  <= 1'b0;
      phase_base <= '0;
    end else begin
      state_q    <= state;
      count_q    <= count;
      sign_q     <= sign;
      over_q     <= over;
      have_base  <= enable;
      phase_base <= phase;
    end
  end

  // unstable stages
  logic [14:0] candidate, middle, isolated;
  always_comb begin
    for (int i = 0; i < STAGES; i++) begin
      candidate[i] = state_q[i] == state_q[(i + STAGES - 1) % STAGES];
    end
    for (int i = 0; i < STAGES; i++) begin
      middle[i]   = candidate[i] & candidate[(i + STAGES - 1) % STAGES]
                  & candidate[(i + 1) % STAGES];
      isolated[i] = candidate[i] & ~candidate[(i + STAGES - 1) % STAGES]
                  & ~candidate[(i + 1) % STAGES];
    end
  end

  // a misread stage adds two neighbouring candidates. the isolated one is then the
  // edge, and a run of three has the edge in its middle.
  function automatic logic [3:0] first_set(input logic [14:0] bits);
    first_set = 4'd0;
    for (int i = STAGES - 1; i >= 0; i--) begin
      if (bits[i]) first_set = 4'(i);
    end
  endfunction

  function automatic logic [3:0] ahead(input logic [3:0] stage, input logic [3:0] distance);
    logic [4:0] sum;
    sum = {1'b0, stage} + {1'b0, distance};
    ahead = (sum >= 5'd15) ? 4'(sum - 5'd15) : sum[3:0];
  endfunction

  logic [3:0] unstable, fine;
  always_comb begin
    if (|middle)        unstable = first_set(middle);
    else if (|isolated) unstable = first_set(isolated);
    else                unstable = first_set(candidate);
    fine = (unstable == 4'd0) ? 4'd14 : unstable - 4'd1;
  end

  // s0 of the clean state is inferred from three stages opposite the edge, so that
  // one misread stage moves the phase by one step at most.
  logic edge_level, first_half;
  always_comb begin
    edge_level = (state_q[ahead(unstable, 4'd6)] & ~state_q[ahead(unstable, 4'd7)])
               | (state_q[ahead(unstable, 4'd6)] & state_q[ahead(unstable, 4'd8)])
               | (~state_q[ahead(unstable, 4'd7)] & state_q[ahead(unstable, 4'd8)]);
    first_half = edge_level ^ ((unstable != 4'd0) & ~unstable[0]);
  end

  // increase since the last reading
  logic [4:0]  ring_phase;
  logic [10:0] difference;
  logic [9:0]  increase;

  assign ring_phase = first_half ? {1'b0, fine} : 5'd15 + {1'b0, fine};
  assign phase      = {5'd0, count_q} * 10'd30 + {5'd0, ring_phase};
  assign difference = {1'b0, phase} - {1'b0, phase_base};
  assign increase   = difference[10] ? 10'(difference + 11'(RANGE)) : difference[9:0];
  assign code       = sign_q ? $signed({1'b0, increase}) : -$signed({1'b0, increase});

  // an over-range reading is only a base
  assign valid     = have_base & ~over_q;
  assign sign_seen = sign_q;
  assign over_seen = over_q;

endmodule
