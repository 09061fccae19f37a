module mash2 (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [28:0]        n_value,
  input  logic               excite,
  output logic [4:0]         modulus,
  output logic signed [27:0] error,
  output logic signed [27:0] error_next
);

  logic [23:0]       acc1, acc2;
  logic              carry2;
  logic [22:0]       lfsr;
  logic [1:0]        step;
  logic              exciting;
  logic signed [1:0] excite_sum;

  // two stages
  logic [24:0] sum1, sum2;
  logic        dither;
  assign dither = lfsr[0];
  assign sum1   = {1'b0, acc1} + {1'b0, n_value[23:0]} + {24'd0, dither};
  assign sum2   = {1'b0, acc2} + {1'b0, sum1[23:0]};

  logic signed [2:0] shaped;
  assign shaped = $signed({2'b00, sum1[24]}) + $signed({2'b00, sum2[24]})
                - $signed({2'b00, carry2});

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
      acc2       <= sum2[23:0];
      carry2     <= sum2[24];
      lfsr       <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
      step       <= step + 2'd1;
      exciting   <= exciting_next;
      excite_sum <= excite_sum + extra;
      modulus    <= modulus_next;
    end
  end

  // the running sum of modulus - N telescopes to carry2 - acc1, with N dithered
  assign error = $signed({3'b000, carry2, 24'd0}) - $signed({4'b0000, acc1})
               + $signed({{2{excite_sum[1]}}, excite_sum, 24'd0});

  // the same after the coming edge, so that a product of it can be registered a cycle early
  logic signed [1:0] excite_sum_next;
  assign excite_sum_next = excite_sum + extra;
  assign error_next = $signed({3'b000, sum2[24], 24'd0}) - $signed({4'b0000, sum1[23:0]})
                    + $signed({{2{excite_sum_next[1]}}, excite_sum_next, 24'd0});

endmodule
