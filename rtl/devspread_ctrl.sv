module devspread_ctrl (
  input  logic               ref_clk,
  input  logic               rst_n,

  // tdc readout
  input  logic [14:0]        tdc_state,
  input  logic [4:0]         tdc_count,
  input  logic               tdc_sign,
  input  logic               tdc_over,
  input  logic               lor,

  // configuration and stored calibration
  input  logic [28:0]        n_target,
  input  logic               spread_enable,
  input  logic [3:0]         cal_band,
  input  logic [9:0]         cal_code,
  input  logic [23:0]        cal_gain,
  input  logic [23:0]        cal_kdco,
  input  logic [15:0]        cal_c0,
  input  logic [9:0]         lock_cycles,
  input  logic [15:0]        bias_wait_cycles,

  // analog controls and status
  output logic [3:0]         band,
  output logic [9:0]         dac_code,
  output logic [4:0]         modulus,
  output logic               byp,
  output logic               lock,
  output logic               lol,

  // debug
  output logic signed [10:0] debug_code,
  output logic               debug_code_valid,
  output logic signed [31:0] debug_e_q,
  output logic signed [23:0] debug_phi,
  output logic [23:0]        debug_gain
);

  assign band             = cal_band;
  assign dac_code         = cal_code;
  assign modulus          = n_target[28:24];
  assign byp              = 1'b0;
  assign lock             = 1'b0;
  assign lol              = 1'b1;
  assign debug_code       = '0;
  assign debug_code_valid = 1'b0;
  assign debug_e_q        = '0;
  assign debug_phi        = '0;
  assign debug_gain       = cal_gain;

endmodule
