`timescale 1ps/1fs

module edge_divider_model (
  input  logic       oscillator,
  input  logic [4:0] modulus,
  output logic       divided,
  output logic       prescaled
);

  real retime_ps;
  logic [4:0] held = 5'd24;
  int periods = 0;
  int prescale_edges = 0;
  int out_of_range = 0;
  int unknown_moduli = 0;

  initial begin
    if (!$value$plusargs("divider_retime_ps=%f", retime_ps)) retime_ps = 150.0;
    divided = 1'b0;
    prescaled = 1'b0;
  end

  // the holding register takes the logic's word at the start of each division
  // cycle, so a word written at ref cycle k is counted from div edge k+1 to k+2
  always @(posedge oscillator) begin
    periods++;
    if (periods >= held) begin
      periods = 0;
      divided <= #(retime_ps) 1'b1;
      if ($isunknown(modulus)) unknown_moduli++;
      else begin
        if (modulus < 8) out_of_range++;
        held = (modulus < 8) ? 5'd8 : modulus;
      end
    end else if (periods == held / 2) begin
      divided <= #(retime_ps) 1'b0;
    end
  end

  // monitor prescaler, divide by 16
  always @(posedge oscillator) begin
    prescale_edges++;
    if (prescale_edges == 8) begin
      prescale_edges = 0;
      prescaled <= #(retime_ps) ~prescaled;
    end
  end

endmodule
