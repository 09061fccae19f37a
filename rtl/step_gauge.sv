module step_gauge (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        sample,
  input  logic        reading_sign,
  input  logic        reading_over,
  input  logic [10:0] reading_code,
  input  logic [28:0] n_target,
  input  logic [23:0] gain_nominal,
  output logic        first_run_seen,
  output logic [23:0] gain,
  output logic        ready
);

  localparam int RUN_LIMIT = 31;

  typedef enum logic [2:0] {WAIT_RUN, FIRST_RUN, WAIT_NEXT, DIVIDE, CHECK, DONE} phase_t;
  phase_t phase;

  logic        taken, in_range;
  logic [10:0] code;
  logic [10:0] first_code, last_code, next_code;
  logic [4:0]  readings;
  logic [7:0]  cycles;

  // readings in range with the reference first, a cycle late, because the code is decoded from
  // the ring within the cycle
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      taken    <= 1'b0;
      in_range <= 1'b0;
      code     <= '0;
    end else begin
      taken    <= sample && !clear;
      in_range <= reading_sign && !reading_over;
      code     <= reading_code;
    end
  end

  // The window grows by the same time each divider cycle, and one reference cycle in each sweep
  // has no divider edge. A run of m + 1 readings in range (first c1, last c1 + D) and the first
  // reading c2 of the next run, C cycles after c1, give m times the reference period in steps as
  // (C - 1) D + m (c1 - c2), whatever the oscillator's frequency error.
  logic signed [19:0] span, periods;
  logic signed [12:0] entry_shift;
  assign span        = $signed({1'b0, cycles - 8'd1}) * $signed({1'b0, last_code} - {1'b0, first_code});
  assign entry_shift = $signed({2'b00, first_code}) - $signed({2'b00, next_code});
  assign periods     = span + $signed({1'b0, readings}) * entry_shift;

  // g = period / N
  logic        measured, divide_load;
  logic [23:0] quotient;
  logic [17:0] denominator;
  assign denominator = 18'(readings) * 18'(n_target[28:16]);
  serial_divider #(.NUMERATOR(40), .DENOMINATOR(18), .QUOTIENT(24)) gain_divider (
    .clk, .rst_n, .load(divide_load),
    .numerator({periods[15:0], 24'd0}), .denominator,
    .quotient, .ready(measured)
  );

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase       <= WAIT_RUN;
      first_code  <= '0;
      last_code   <= '0;
      next_code   <= '0;
      readings    <= '0;
      cycles      <= '0;
      divide_load <= 1'b0;
      gain        <= '0;
      ready       <= 1'b0;
    end else if (clear) begin
      phase       <= WAIT_RUN;
      divide_load <= 1'b0;
      ready       <= 1'b0;
    end else begin
      divide_load <= 1'b0;
      if ((phase == FIRST_RUN || phase == WAIT_NEXT) && cycles != 8'hff) cycles <= cycles + 8'd1;
      case (phase)
        WAIT_RUN: if (taken && in_range) begin
          first_code <= code;
          last_code  <= code;
          readings   <= '0;
          cycles     <= 8'd1;
          phase      <= FIRST_RUN;
        end
        // a run of a single reading gives no step, so the next run starts again
        FIRST_RUN: begin
          if (!taken) phase <= WAIT_RUN;
          else if (in_range) begin
            if (readings != 5'(RUN_LIMIT)) begin
              readings  <= readings + 5'd1;
              last_code <= code;
            end
          end else if (readings == 0) phase <= WAIT_RUN;
          else phase <= WAIT_NEXT;
        end
        WAIT_NEXT: begin
          if (!taken || cycles == 8'hff) phase <= WAIT_RUN;
          else if (in_range) begin
            next_code   <= code;
            cycles      <= cycles;
            divide_load <= 1'b1;
            phase       <= DIVIDE;
          end
        end
        // the quotient's last bit is formed at the edge that ends DIVIDE. A quotient outside half
        // to twice the nominal gain, or from a sum at or below zero, is not used.
        DIVIDE: if (measured && !divide_load) phase <= CHECK;
        CHECK: begin
          phase <= DONE;
          gain  <= quotient;
          ready <= periods > 0 && periods < 20'sd65536 && {1'b0, quotient} > {2'd0, gain_nominal[23:1]}
                   && {1'b0, quotient} < {gain_nominal, 1'b0};
        end
        default: ;
      endcase
    end
  end

  assign first_run_seen = phase != WAIT_RUN && phase != FIRST_RUN;

endmodule
