`timescale 1ns / 1ps

module rtl_tb_target;

  logic        clk = 1'b0, rst_n = 1'b1;
  logic [15:0] target_ps = '0;
  logic [28:0] n_target = '0;
  logic [15:0] c0;

  target_conversion dut (.clk, .rst_n, .target_ps, .n_target, .c0);

  // each row's inputs are taken at one edge and then replaced by their complement, which c0 must
  // not follow until the next edge; the row is read after the edge and again before the next
  integer stimulus, response, fields, target_in, n_in;
  logic [15:0] after_edge;
  initial begin
    stimulus = $fopen("stimulus.txt", "r");
    response = $fopen("response.txt", "w");
    if (stimulus == 0 || response == 0) $fatal(1, "rtl_tb_target: cannot open the case files");
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    forever begin
      fields = $fscanf(stimulus, "%d %d\n", target_in, n_in);
      if (fields != 2) break;
      target_ps = 16'(target_in);
      n_target = 29'(n_in);
      #5 clk = 1'b1;
      #1 after_edge = c0;
      target_ps = ~target_ps;
      n_target = ~n_target;
      #3 clk = 1'b0;
      #4 $fwrite(response, "%0d %0d\n", after_edge, c0);
    end
    $fclose(response);
    $finish;
  end

endmodule
