`timescale 1ns / 1ps

module rtl_tb_mash;

  logic        clk = 1'b1, rst_n = 1'b1;
  logic [28:0] n_value = '0;
  logic        excite = 1'b0;
  logic [4:0]  modulus;
  logic signed [27:0] error;
  logic signed [31:0] target_next;

  logic [15:0] c0;
  initial if (!$value$plusargs("c0=%d", c0)) c0 = '0;

  mash2 dut (.clk, .rst_n, .n_value, .excite, .hold(1'b0), .c0, .modulus, .error, .target_next);

  integer stimulus, response, fields, n_in, excite_in;
  initial begin
    stimulus = $fopen("stimulus.txt", "r");
    response = $fopen("response.txt", "w");
    if (stimulus == 0 || response == 0) $fatal(1, "rtl_tb_mash: cannot open the case files");
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    forever begin
      fields = $fscanf(stimulus, "%d %d\n", n_in, excite_in);
      if (fields != 2) break;
      n_value = 29'(n_in);
      excite  = 1'(excite_in);
      #5 clk = 1'b0;
      #1 $fwrite(response, "%0d %0d %0d\n", modulus, error, target_next);
      #4 clk = 1'b1;
    end
    $fclose(response);
    $finish;
  end

endmodule
