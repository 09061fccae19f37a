module mash2 (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [28:0]        n_value,
  input  logic               excite,
  input  logic               hold,
  input  logic [15:0]        c0,
  output logic [4:0]         modulus,
  output logic signed [27:0] error,
  output logic signed [31:0] target_next
);

  logic [23:0]       acc1, acc2;
  logic              carry2;
  logic [22:0]       lfsr;
  logic [1:0]        step;
  logic              exciting;
  logic signed [1:0] excite_sum;

  // two stages. the second stage's sum and the carries of both come from one three-input
  // sum, so only one carry chain follows N.
  logic [24:0] sum1;
  logic [25:0] both;
  logic        dither, carry1;
  assign dither = lfsr[0];
  assign sum1   = {1'b0, acc1} + {1'b0, n_value[23:0]} + {24'd0, dither};
  assign both   = {2'b00, acc1} + {2'b00, acc2} + {2'b00, n_value[23:0]} + {25'd0, dither};
  assign carry1 = sum1[24];

  // the top of both is carry1 plus the second stage's carry
  logic        carry2_next;
  logic signed [2:0] shaped;
  assign carry2_next = carry1 ? both[25] : both[24];
  assign shaped      = $signed({1'b0, both[25:24]}) - $signed({2'b00, carry2});

  // the sequence +1 -1 -1 +1 keeps g measurable at integer N. it starts and stops
  // only at step 0, where its running sum is zero.
  logic signed [1:0] extra;
  logic              exciting_next;
  assign exciting_next = (step == 2'd0) ? excite : exciting;
  always_comb begin
    if (!exciting_next)                extra = 2'sd0;
    else if (step == 2'd0 || step == 2'd3) extra = 2'sd1;
    else                               extra = -2'sd1;
  end

  logic [4:0] modulus_next;
  assign modulus_next = n_value[28:24] + 5'(shaped) + 5'(extra);

  // the word held while the sequencer sweeps the divider edge, 0.25 to 1.25 periods above N and
  // kept below 32. The accumulators run on, so the error below still describes the modulator's
  // own words.
  logic [5:0] above;
  logic [4:0] held_word;
  assign above     = {1'b0, n_value[28:24]} + ((n_value[23] && n_value[22]) ? 6'd2 : 6'd1);
  assign held_word = above[5] ? 5'd31 : above[4:0];

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc1       <= '0;
      acc2       <= '0;
      carry2     <= 1'b0;
      lfsr       <= 23'h5a5a5a;
      step       <= '0;
      exciting   <= 1'b0;
      excite_sum <= '0;
      modulus    <= 5'd16;
    end else begin
      acc1       <= sum1[23:0];
      acc2       <= both[23:0];
      carry2     <= carry2_next;
      lfsr       <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
      step       <= step + 2'd1;
      exciting   <= exciting_next;
      excite_sum <= excite_sum + extra;
      modulus    <= hold ? held_word : modulus_next;
    end
  end

  // the running sum of modulus - N telescopes to carry2 - acc1, with N dithered
  assign error = $signed({3'b000, carry2, 24'd0}) - $signed({4'b0000, acc1})
               + $signed({{2{excite_sum[1]}}, excite_sum, 24'd0});

  // the target c0 + e_q after the coming edge, so that the filter's product of it can be
  // registered a cycle early. Written as (carry1 + carry2 + excite sum) 2^24 plus the rest,
  // c0 - acc1 - N - dither, the held c0 is one more row of a sum of registers, and after the
  // carry chain of the three-input sum only the top eight bits are added.
  logic signed [1:0] excite_sum_next;
  logic [31:0]       rest;
  logic signed [3:0] whole_next;
  assign excite_sum_next = excite_sum + extra;
  assign rest            = {4'd0, c0, 12'd0} + ~{8'd0, acc1} + ~{8'd0, n_value[23:0]} + (dither ? 32'd1 : 32'd2);
  assign whole_next      = $signed({2'b00, both[25:24]}) + 4'(excite_sum_next);
  assign target_next     = {rest[31:24] + {{4{whole_next[3]}}, whole_next}, rest[23:0]};

endmodule
