`timescale 1ps/1fs

module logic_divider_check;

  logic oscillator = 1'b0;
  logic [4:0] modulus = 5'd20;
  logic divided;
  logic prescaled;

  divider_model divider (.oscillator, .modulus, .divided, .prescaled);

  always #(500.0) oscillator = ~oscillator;

  always @(posedge divided) $display("divided %.3f", $realtime);
  always @(posedge prescaled) $display("prescaled %.3f", $realtime);

  // a new word in the middle of the second division cycle
  initial begin
    #(34200.0) modulus = 5'd17;
    #(60000.0) $finish;
  end

endmodule
