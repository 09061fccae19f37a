module lock_detect (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               lor,
  input  logic               run,
  input  logic signed [23:0] phi,
  input  logic               phi_valid,
  input  logic               skip,
  input  logic               at_rail,
  input  logic               gain_settled,
  input  logic [9:0]         lock_cycles,
  output logic               lock,
  output logic               lol,
  output logic               settled
);

  localparam int DEPTH = 16;

  // phi to 8 fraction bits
  logic signed [11:0] sample;
  always_comb begin
    if (phi > (24'sd2047 <<< 8))         sample = 12'sd2047;
    else if (phi < -(24'sd2048 <<< 8))   sample = -12'sd2048;
    else                                 sample = 12'(phi >>> 8);
  end

  logic signed [11:0] history [DEPTH];
  logic signed [15:0] sum;
  logic [4:0]         filled;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < DEPTH; i++) history[i] <= '0;
      sum    <= '0;
      filled <= '0;
    end else if (!run) begin
      for (int i = 0; i < DEPTH; i++) history[i] <= '0;
      sum    <= '0;
      filled <= '0;
    end else if (!skip) begin
      history[0] <= sample;
      for (int i = 1; i < DEPTH; i++) history[i] <= history[i-1];
      sum    <= sum + 16'(sample) - 16'(history[DEPTH-1]);
      filled <= (!phi_valid) ? 5'd0 : (filled == 5'(DEPTH)) ? filled : filled + 5'd1;
    end
  end

  // window tests. A skipped row leaves the mean as it is but still counts as outside, so that
  // four in a row drop lock and a loop whose readings stay over range pulls in again.
  logic mean_good, outside;
  logic [9:0] good;
  assign mean_good = (filled == 5'(DEPTH)) && (sum <= 16'sd1024) && (sum >= -16'sd1024);
  assign outside   = !phi_valid || (phi > (24'sd1 <<< 15)) || (phi < -(24'sd1 <<< 15));

  // lock needs the gain settled and the DAC off its rails, because the integrator centres the
  // mean phase for any gain and a slow slip at a rail looks settled
  logic candidate;
  assign candidate = mean_good && !at_rail;

  // the gain adapts only after 16 such cycles, because a pull-in ramp that passes through the
  // window correlates with the modulator's error
  assign settled = candidate && good >= 10'd16;

  // lor clears lock without a clock, so only a full relock raises it again
  logic       clear_n;
  logic [2:0] bad;
  logic [9:0] clean;
  assign clear_n = rst_n & ~lor;

  always_ff @(negedge clk or negedge clear_n) begin
    if (!clear_n) begin
      lock   <= 1'b0;
      lol    <= 1'b1;
      good   <= '0;
      bad    <= '0;
      clean  <= '0;
    end else if (!run) begin
      lock   <= 1'b0;
      lol    <= 1'b1;
      good   <= '0;
      bad    <= '0;
      clean  <= '0;
    end else begin
      good   <= candidate ? ((good == 10'h3ff) ? good : good + 10'd1) : 10'd0;
      bad    <= outside ? ((bad == 3'd4) ? bad : bad + 3'd1) : 3'd0;
      clean  <= outside ? 10'd0 : (clean == 10'h3ff) ? clean : clean + 10'd1;
      // the drop tests three or more, because the count saturates at four. Lock rises only
      // after as many samples in a row inside half a period as it needs cycles, because the
      // mean of large alternating errors can stay inside its window.
      if (lock && (at_rail || (outside && bad >= 3'd3))) begin
        lock <= 1'b0;
        lol  <= 1'b1;
        good <= '0;
      end else if (!lock && candidate && gain_settled && good + 10'd1 >= lock_cycles
                 && !outside && bad == 3'd0 && clean + 10'd1 >= lock_cycles) begin
        lock <= 1'b1;
        lol  <= 1'b0;
      end
    end
  end

endmodule
