// stand-in for devspread_ctrl whose every output is reset asynchronously
module devspread_ctrl (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic [14:0]        tdc_state,
  input  logic [4:0]         tdc_count,
  input  logic               tdc_sign,
  input  logic               tdc_over,
  input  logic               lor,
  input  logic [28:0]        n_target,
  input  logic               spread_enable,
  input  logic [3:0]         cal_band,
  input  logic [9:0]         cal_code,
  input  logic [23:0]        cal_gain,
  input  logic [23:0]        cal_kdco,
  input  logic [15:0]        cal_c0,
  input  logic [9:0]         lock_cycles,
  input  logic [15:0]        bias_wait_cycles,
  output logic [3:0]         band,
  output logic [9:0]         dac_code,
  output logic [4:0]         modulus,
  output logic               byp,
  output logic               lock,
  output logic               lol,
  output logic signed [10:0] debug_code,
  output logic               debug_code_valid,
  output logic signed [31:0] debug_e_q,
  output logic signed [23:0] debug_phi,
  output logic [23:0]        debug_gain,
  output logic [9:0]         debug_phase
);

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      band <= '0;
      dac_code <= 10'd512;
      modulus <= 5'd16;
      byp <= 1'b1;
      lol <= 1'b1;
      debug_code <= '0;
      debug_code_valid <= 1'b0;
      debug_e_q <= '0;
      debug_phi <= '0;
      debug_gain <= '0;
      debug_phase <= '0;
    end else begin
      band <= cal_band;
      dac_code <= cal_code;
      modulus <= n_target[28:24];
      byp <= 1'b0;
      lol <= 1'b1;
    end

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) lock <= 1'b0;
    else lock <= 1'b0;

endmodule
