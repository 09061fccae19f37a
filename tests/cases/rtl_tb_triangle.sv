`timescale 1ns / 1ps

module rtl_tb_triangle;

  logic        clk = 1'b1, rst_n = 1'b1;
  logic        enable = 1'b0;
  logic [28:0] n_target = '0;
  logic [28:0] n_value;
  logic [11:0] step;
  logic signed [1:0] slope;

  spread_triangle dut (.clk, .rst_n, .enable, .n_target, .n_value, .step, .slope);

  integer stimulus, response, fields, enable_in, n_in;
  initial begin
    stimulus = $fopen("stimulus.txt", "r");
    response = $fopen("response.txt", "w");
    if (stimulus == 0 || response == 0) $fatal(1, "rtl_tb_triangle: cannot open the case files");
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    forever begin
      fields = $fscanf(stimulus, "%d %d\n", enable_in, n_in);
      if (fields != 2) break;
      enable   = 1'(enable_in);
      n_target = 29'(n_in);
      #5 clk = 1'b0;
      #1 $fwrite(response, "%0d %0d %0d\n", n_value, step, slope);
      #4 clk = 1'b1;
    end
    $fclose(response);
    $finish;
  end

endmodule
