module qnc_lms #(
  parameter int MU_SHIFT   = 6,
  parameter int FAST_SHIFT = 4
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               load,
  input  logic               preset_settled,
  input  logic               run,
  input  logic [23:0]        gain_preset,
  input  logic [15:0]        c0,
  input  logic signed [5:0]  count_step,
  input  logic signed [5:0]  fine_step,
  input  logic               wrapped,
  input  logic               code_valid,
  input  logic               sign_seen,
  input  logic               over_seen,
  input  logic               settled,
  input  logic signed [27:0] error,
  input  logic signed [27:0] error_next,
  output logic signed [23:0] phi,
  output logic [1:0]         target_kind,
  output logic signed [31:0] target_ahead,
  output logic [23:0]        reciprocal,
  output logic signed [31:0] error_used,
  output logic [23:0]        gain,
  output logic               gain_settled
);

  localparam logic [23:0] GAIN_MIN = 24'd8 << 16;
  localparam logic signed [31:0] OVER_PHI = 32'sd4 <<< 24;

  // a modulus leaving at edge k is loaded at divider edge k+1 and counted up to
  // edge k+2, so its error reaches the reading two cycles later.
  logic signed [27:0] error_d1, error_d2;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      error_d1 <= '0;
      error_d2 <= '0;
    end else begin
      error_d1 <= error;
      error_d2 <= error_d1;
    end
  end
  assign error_used = 32'(error_d2);

  // 1/g by Newton steps
  logic [25:0] trial;
  logic        newton_phase;

  function automatic logic [23:0] seed(input logic [23:0] value);
    seed = 24'd1 << 20;
    for (int p = 19; p <= 23; p++) begin
      if (value[p]) seed = 24'd1 << (39 - p);
    end
  endfunction

  logic [47:0] gain_times_reciprocal;
  logic [49:0] refined;
  logic [25:0] correction;
  assign gain_times_reciprocal = gain * reciprocal;
  assign correction = (26'd2 << 24) - trial;
  assign refined    = {26'd0, reciprocal} * {24'd0, correction};

  // a discarded reading counts as zero and an over-range one as 4 periods
  logic signed [31:0] target, target_used;
  assign target       = 32'(error_d2) + $signed({4'd0, c0, 12'd0});
  // registered from the modulator's next error, so it holds the current error's target and
  // the filter's product of it starts at a register
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) target_ahead <= '0;
    else        target_ahead <= 32'(error_next) + $signed({4'd0, c0, 12'd0});
  end

  always_comb begin
    if (code_valid) begin
      target_used = target;
      target_kind = 2'd0;
    end else if (over_seen && run) begin
      target_used = sign_seen ? -OVER_PHI : OVER_PHI;
      target_kind = sign_seen ? 2'd2 : 2'd3;
    end else begin
      target_used = '0;
      target_kind = 2'd1;
    end
  end

  // code/g from the code's parts and multiples of 1/g taken a cycle earlier. the steps are
  // zero for an invalid code.
  logic signed [31:0] reciprocal_30, reciprocal_960, wrap_term;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reciprocal_30  <= '0;
      reciprocal_960 <= '0;
    end else begin
      reciprocal_30  <= $signed({8'd0, reciprocal}) * 32'sd30;
      reciprocal_960 <= $signed({8'd0, reciprocal}) * 32'sd960;
    end
  end
  assign wrap_term = !wrapped ? 32'sd0 : sign_seen ? reciprocal_960 : -reciprocal_960;

  logic signed [31:0] phi_full;
  assign phi_full = 32'(count_step) * reciprocal_30 + 32'(fine_step) * $signed({8'd0, reciprocal})
                  + wrap_term - target_used;
  assign phi      = 24'(phi_full >>> 8);

  // sign-data LMS, held until the mean phase settles because a pull-in ramp
  // correlates with the excitation sequence
  // g rounded down to a power of two, so the step is 0.5 to 1 times 2^-6 g phi
  logic signed [11:0] phi_row;
  logic               error_negative, error_zero, row_used;
  logic [2:0]         octave;
  logic signed [36:0] residual;
  logic signed [36:0] gain_sum;
  always_comb begin
    octave = 3'd0;
    for (int p = 20; p <= 23; p++) begin
      if (gain[p]) octave = 3'(p - 19);
    end
  end
  // the first updates take a four times larger step; a stored gain already settled in an earlier
  // lock, so it starts settled and at the normal step
  localparam int FAST_UPDATES = 256;
  localparam int WINDOW       = 64;
  logic [8:0] fast_left;
  logic       fast;
  assign fast     = fast_left != 0;
  assign residual = fast ? (37'(phi_row) <<< (5'd19 + {2'd0, octave})) >>> (8 + FAST_SHIFT)
                         : (37'(phi_row) <<< (5'd19 + {2'd0, octave})) >>> (8 + MU_SHIFT);
  assign gain_sum = error_negative ? $signed({13'd0, gain}) - residual
                                   : $signed({13'd0, gain}) + residual;

  logic [23:0] gain_next;
  always_comb begin
    if (gain_sum < $signed({13'd0, GAIN_MIN}))  gain_next = GAIN_MIN;
    else if (gain_sum > 37'sh00_00ffffff)      gain_next = 24'hffffff;
    else                                       gain_next = gain_sum[23:0];
  end

  // settled when a window of 64 updates moves g by less than g/256 at the normal step, or
  // g/64 at the larger one
  logic [5:0]  window_count;
  logic [23:0] window_start;
  logic [24:0] window_change;
  assign window_change = (gain_next > window_start) ? {1'b0, gain_next - window_start}
                                                    : {1'b0, window_start - gain_next};

  logic small_phi;
  assign small_phi = (phi_full < (32'sd1 <<< 24)) && (phi_full > -(32'sd1 <<< 24));

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gain           <= GAIN_MIN;
      reciprocal     <= 24'd1 << 20;
      trial          <= 26'd1 << 24;
      newton_phase   <= 1'b0;
      phi_row        <= '0;
      error_negative <= 1'b0;
      error_zero     <= 1'b1;
      row_used       <= 1'b0;
      fast_left      <= 9'(FAST_UPDATES);
      window_count   <= '0;
      window_start   <= GAIN_MIN;
      gain_settled   <= 1'b0;
    end else if (load) begin
      gain           <= (gain_preset < GAIN_MIN) ? GAIN_MIN : gain_preset;
      reciprocal     <= seed((gain_preset < GAIN_MIN) ? GAIN_MIN : gain_preset);
      newton_phase   <= 1'b0;
      row_used       <= 1'b0;
      fast_left      <= preset_settled ? 9'd0 : 9'(FAST_UPDATES);
      window_count   <= '0;
      window_start   <= (gain_preset < GAIN_MIN) ? GAIN_MIN : gain_preset;
      gain_settled   <= preset_settled;
    end else begin
      newton_phase <= ~newton_phase;
      if (!newton_phase) trial      <= (gain_times_reciprocal[47:41] != 0) ? (26'd2 << 24) - 26'd1
                                                                         : gain_times_reciprocal[41:16];
      else               reciprocal <= refined[47:24];

      phi_row        <= 12'(phi >>> 8);
      error_negative <= error_d2 < 0;
      error_zero     <= error_d2 == 0;
      row_used       <= run && code_valid && !over_seen && small_phi && settled;

      if (row_used && !error_zero) begin
        gain         <= gain_next;
        window_count <= window_count + 6'd1;
        if (fast) fast_left <= fast_left - 9'd1;
        if (window_count == 6'(WINDOW - 1)) begin
          gain_settled <= fast ? window_change < {7'd0, gain_next[23:6]}
                               : window_change < {9'd0, gain_next[23:8]};
          window_start <= gain_next;
        end
      end
    end
  end

endmodule
