// deliberate test bug: lock is reset only on a clock edge
module devspread_ctrl (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               restart,
  input  logic [14:0]        tdc_state,
  input  logic [4:0]         tdc_count,
  input  logic               tdc_sign,
  input  logic               tdc_over,
  input  logic [5:0]         mon_gray,
  input  logic               lor_async,
  input  logic [28:0]        n_target,
  input  logic               spread_enable,
  input  logic               cal_stored,
  input  logic [3:0]         cal_band,
  input  logic [9:0]         cal_code,
  input  logic [23:0]        cal_gain,
  input  logic               cal_gain_settled,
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
  output logic               cal_fail,
  output logic               running,
  output logic [1:0]         triangle_quarter,
  output logic               spread_active,
  output logic               ref_toggle,
  output logic [2:0]         mon_increment,
  output logic [3:0]         result_band,
  output logic [9:0]         result_code,
  output logic [23:0]        result_gain,
  output logic [23:0]        result_kdco,
  output logic signed [10:0] debug_code,
  output logic               debug_code_valid,
  output logic signed [31:0] debug_e_q,
  output logic signed [23:0] debug_phi,
  output logic [23:0]        debug_gain,
  output logic [9:0]         debug_phase
);

  // the internal flags that the logic bench and the reset test watch by name; the stand-in never
  // calibrates, so all stay low
  logic calibration_done = 1'b0;
  logic divide_ready = 1'b0;
  stand_in_sequence start_sequence ();

  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      band <= '0;
      dac_code <= 10'd512;
      modulus <= 5'd16;
      byp <= 1'b1;
      lol <= 1'b1;
      cal_fail <= 1'b0;
      running <= 1'b0;
      triangle_quarter <= '0;
      spread_active <= 1'b0;
      ref_toggle <= 1'b0;
      mon_increment <= '0;
      result_band <= '0;
      result_code <= '0;
      result_gain <= '0;
      result_kdco <= '0;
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
      ref_toggle <= ~ref_toggle;
    end

  always_ff @(negedge ref_clk)
    if (!rst_n) lock <= 1'b0;
    else lock <= 1'b0;

endmodule

// holds the bias wait's flag under the name the reset test reads; it never rises
module stand_in_sequence;
  logic bias_done = 1'b0;
endmodule
