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
  input  logic signed [31:0] target_next,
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

  // 1/g by Newton steps, one every four cycles, as r (2 - g r) = 2 r - r (g r). each product
  // is registered in two halves of its second factor, so that no full product is formed
  // within a cycle.
  logic [25:0] trial;
  logic [1:0]  newton_phase;
  logic [36:0] product_low, product_high;
  logic [23:0] reciprocal_next, reciprocal_phase, reciprocal_newton;
  logic        reciprocal_write;

  function automatic logic [23:0] seed(input logic [23:0] value);
    seed = 24'd1 << 20;
    for (int p = 19; p <= 23; p++) begin
      if (value[p]) seed = 24'd1 << (39 - p);
    end
  endfunction

  logic [47:0] gain_times_reciprocal;
  logic [49:0] refined;
  assign gain_times_reciprocal = 48'(product_low) + (48'(product_high) << 12);
  assign refined               = {1'b0, reciprocal_newton, 25'd0} - (50'(product_low) + (50'(product_high) << 13));

  // 1/g is kept in three registers, for the filter, for the phase and for the Newton steps,
  // because one copy loaded every multiplier and its buffer chains set the critical paths
  always_comb begin
    reciprocal_write = load || newton_phase == 2'd3;
    reciprocal_next  = load ? seed((gain_preset < GAIN_MIN) ? GAIN_MIN : gain_preset) : refined[47:24];
  end

  (* keep *) always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) reciprocal <= 24'd1 << 20; else if (reciprocal_write) reciprocal <= reciprocal_next;
  (* keep *) always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) reciprocal_phase <= 24'd1 << 20; else if (reciprocal_write) reciprocal_phase <= reciprocal_next;
  (* keep *) always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) reciprocal_newton <= 24'd1 << 20; else if (reciprocal_write) reciprocal_newton <= reciprocal_next;

  // registered from the modulator's next target, so it holds the current error's target and
  // the filter's product of it starts at a register
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) target_ahead <= '0;
    else        target_ahead <= target_next;
  end

  // a discarded reading counts as zero and an over-range one as 4 periods. The held c0 is a row of
  // the phase's sum of its own, so no addition comes ahead of the sum.
  logic signed [31:0] error_row, c0_row;
  always_comb begin
    c0_row = '0;
    if (code_valid) begin
      error_row   = 32'(error_d2);
      c0_row      = {4'd0, c0, 12'd0};
      target_kind = 2'd0;
    end else if (over_seen && run) begin
      error_row   = sign_seen ? -OVER_PHI : OVER_PHI;
      target_kind = sign_seen ? 2'd2 : 2'd3;
    end else begin
      error_row   = '0;
      target_kind = 2'd1;
    end
  end

  // code/g from the code's parts and multiples of 1/g taken a cycle earlier. the steps are
  // zero for an invalid code.
  logic signed [31:0] reciprocal_30, reciprocal_960;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reciprocal_30  <= '0;
      reciprocal_960 <= '0;
    end else begin
      reciprocal_30  <= $signed({8'd0, reciprocal_phase}) * 32'sd30;
      reciprocal_960 <= $signed({8'd0, reciprocal_phase}) * 32'sd960;
    end
  end

  // the code's parts times 1/g in one carry-save sum, with the fine step and the wrap as the
  // last rows. each inverted row takes its +1 in a free low bit of another row, the error's and
  // c0's together as 2 in the third count row.
  typedef logic [31:0] row_t;

  function automatic logic [63:0] compress(input row_t a, input row_t b, input row_t c);
    return {((a & b) | (a & c) | (b & c)) << 1, a ^ b ^ c};
  endfunction

  function automatic logic [191:0] product_rows(input logic signed [5:0] multiplier, input row_t multiple);
    row_t rows [6];
    for (int b = 0; b < 5; b++) rows[b] = multiplier[b] ? multiple << b : '0;
    rows[5] = multiplier[5] ? ~(multiple << 5) : '0;
    rows[1][0] = multiplier[5];
    return {rows[5], rows[4], rows[3], rows[2], rows[1], rows[0]};
  endfunction

  logic [191:0] count_rows, fine_rows;
  row_t         wrap_row;
  assign count_rows = product_rows(count_step, reciprocal_30) | (192'd2 << 64);
  assign fine_rows  = product_rows(fine_step, {8'd0, reciprocal_phase}) | (192'(wrapped && !sign_seen) << 64);
  assign wrap_row = !wrapped ? '0 : sign_seen ? reciprocal_960 : ~reciprocal_960;

  logic [63:0] a, b, c, d, e, f, g, h, i, j, k, m, n;
  always_comb begin
    a = compress(count_rows[31:0], count_rows[63:32], count_rows[95:64]);
    b = compress(count_rows[127:96], count_rows[159:128], count_rows[191:160]);
    c = compress(a[31:0], a[63:32], b[31:0]);
    d = compress(b[63:32], ~error_row, ~c0_row);
    e = compress(fine_rows[31:0], fine_rows[63:32], fine_rows[95:64]);
    f = compress(fine_rows[127:96], fine_rows[159:128], fine_rows[191:160]);
    g = compress(c[31:0], c[63:32], d[31:0]);
    n = compress(g[31:0], g[63:32], d[63:32]);
    h = compress(e[31:0], e[63:32], f[31:0]);
    i = compress(f[63:32], wrap_row, n[31:0]);
    j = compress(h[31:0], h[63:32], i[31:0]);
    k = compress(i[63:32], n[63:32], j[31:0]);
    m = compress(j[63:32], k[31:0], k[63:32]);
  end

  logic signed [31:0] phi_full;
  assign phi_full = m[31:0] + m[63:32];
  assign phi      = 24'(phi_full >>> 8);

  // sign-data LMS on first differences of e_q and phi, held until the mean phase settles because
  // a pull-in ramp correlates with the excitation sequence. sign(e_q) itself averages -1/2 at
  // integer N, where an update on e_q and phi would integrate phi and lag the phase loop.
  // g rounded down to a power of two, so the step is 0.5 to 1 times 2^-6 g times the change of phi
  logic signed [11:0] phi_row, phi_last;
  logic signed [12:0] phi_change;
  logic signed [27:0] error_last;
  logic               row_valid;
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
  assign residual = fast ? (37'(phi_change) <<< (5'd19 + {2'd0, octave})) >>> (8 + FAST_SHIFT)
                         : (37'(phi_change) <<< (5'd19 + {2'd0, octave})) >>> (8 + MU_SHIFT);
  assign gain_sum = error_negative ? $signed({13'd0, gain}) - residual
                                   : $signed({13'd0, gain}) + residual;

  logic [23:0] gain_next;
  always_comb begin
    if (gain_sum < $signed({13'd0, GAIN_MIN}))  gain_next = GAIN_MIN;
    else if (gain_sum > 37'sh00_00ffffff)      gain_next = 24'hffffff;
    else                                       gain_next = gain_sum[23:0];
  end

  // settled when a window of 64 updates moves g by less than g/256 at the normal step, or
  // g/64 at the larger one. the window is judged a cycle after its last update, from the
  // registered gain, as two sums that must both stay positive.
  logic [5:0]  window_count;
  logic [23:0] window_start, window_limit;
  logic        window_end, window_fast;
  logic signed [26:0] window_above, window_below;
  assign window_limit = window_fast ? {6'd0, gain[23:6]} : {8'd0, gain[23:8]};
  assign window_above = $signed({3'd0, gain}) - $signed({3'd0, window_start}) + $signed({3'd0, window_limit}) - 27'sd1;
  assign window_below = $signed({3'd0, window_start}) - $signed({3'd0, gain}) + $signed({3'd0, window_limit}) - 27'sd1;

  // the reading's row is held a cycle before the update takes it, so the update's tests stay off
  // the reading's path
  logic signed [23:0] phi_held;
  logic signed [27:0] error_held;
  logic               usable_held, settled_held;
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phi_held     <= '0;
      error_held   <= '0;
      usable_held  <= 1'b0;
      settled_held <= 1'b0;
    end else begin
      phi_held     <= phi;
      error_held   <= error_d2;
      usable_held  <= run && code_valid && !over_seen;
      settled_held <= settled;
    end
  end

  logic small_phi;
  // |phi| under one period from the top bits alone
  assign small_phi = phi_held[23:16] == 8'h00 || (phi_held[23:16] == 8'hff && phi_held[15:0] != 0);

  // previous row. a difference is never taken across an invalid, over-range or large reading, or
  // from the row before run
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phi_last   <= '0;
      error_last <= '0;
      row_valid  <= 1'b0;
    end else begin
      phi_last   <= phi_row;
      error_last <= error_held;
      row_valid  <= usable_held && small_phi;
    end
  end
  assign phi_change = 13'(phi_row) - 13'(phi_last);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gain           <= GAIN_MIN;
      trial          <= 26'd1 << 24;
      newton_phase   <= '0;
      product_low    <= '0;
      product_high   <= '0;
      phi_row        <= '0;
      error_negative <= 1'b0;
      error_zero     <= 1'b1;
      row_used       <= 1'b0;
      fast_left      <= 9'(FAST_UPDATES);
      window_count   <= '0;
      window_start   <= GAIN_MIN;
      window_end     <= 1'b0;
      window_fast    <= 1'b0;
      gain_settled   <= 1'b0;
    end else if (load) begin
      gain           <= (gain_preset < GAIN_MIN) ? GAIN_MIN : gain_preset;
      newton_phase   <= '0;
      row_used       <= 1'b0;
      fast_left      <= preset_settled ? 9'd0 : 9'(FAST_UPDATES);
      window_count   <= '0;
      window_start   <= (gain_preset < GAIN_MIN) ? GAIN_MIN : gain_preset;
      window_end     <= 1'b0;
      gain_settled   <= preset_settled;
    end else begin
      newton_phase <= newton_phase + 2'd1;
      case (newton_phase)
        2'd0: begin
          product_low  <= 37'(gain * reciprocal_newton[11:0]);
          product_high <= 37'(gain * reciprocal_newton[23:12]);
        end
        2'd1: trial <= (gain_times_reciprocal[47:41] != 0) ? (26'd2 << 24) - 26'd1 : gain_times_reciprocal[41:16];
        2'd2: begin
          product_low  <= 37'(reciprocal_newton * trial[12:0]);
          product_high <= 37'(reciprocal_newton * trial[25:13]);
        end
        default: ;
      endcase

      phi_row        <= 12'(phi_held >>> 8);
      error_negative <= error_held < error_last;
      error_zero     <= error_held == error_last;
      row_used       <= usable_held && small_phi && settled_held && row_valid;

      window_end  <= row_used && !error_zero && window_count == 6'(WINDOW - 1);
      window_fast <= fast;
      if (window_end) begin
        gain_settled <= !window_above[26] && !window_below[26];
        window_start <= gain;
      end

      if (row_used && !error_zero) begin
        gain         <= gain_next;
        window_count <= window_count + 6'd1;
        if (fast) fast_left <= fast_left - 9'd1;
      end
    end
  end

endmodule
