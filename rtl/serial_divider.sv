module serial_divider #(
  parameter int NUMERATOR   = 38,
  parameter int DENOMINATOR = 24,
  parameter int QUOTIENT    = 24
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   load,
  input  logic [NUMERATOR-1:0]   numerator,
  input  logic [DENOMINATOR-1:0] denominator,
  output logic [QUOTIENT-1:0]    quotient,
  output logic                   ready
);

  logic [NUMERATOR-1:0]   shifter, result;
  logic [DENOMINATOR-1:0] divisor;
  logic [DENOMINATOR:0]   remainder;
  logic [$clog2(NUMERATOR+1)-1:0] remaining;
  logic                           done;

  logic [DENOMINATOR:0] trial;
  logic                 fits;
  assign trial = {remainder[DENOMINATOR-1:0], shifter[NUMERATOR-1]};
  assign fits  = trial >= {1'b0, divisor};

  // restoring division, held in load for as long as load is high
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      shifter   <= '0;
      divisor   <= '0;
      result    <= '0;
      remainder <= '0;
      remaining <= '0;
      done      <= 1'b0;
    end else if (load) begin
      shifter   <= numerator;
      divisor   <= denominator;
      result    <= '0;
      remainder <= '0;
      remaining <= NUMERATOR[$clog2(NUMERATOR+1)-1:0];
      done      <= 1'b0;
    end else if (remaining != 0) begin
      shifter   <= shifter << 1;
      remainder <= fits ? trial - {1'b0, divisor} : trial;
      result    <= {result[NUMERATOR-2:0], fits};
      remaining <= remaining - 1'b1;
      done      <= remaining == 1;
    end
  end

  // the quotient is complete after this edge
  assign ready = done || (remaining == 1 && !load);

  assign quotient = (result >> QUOTIENT) != 0 ? '1 : result[QUOTIENT-1:0];

endmodule
