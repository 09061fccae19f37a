`timescale 1ns / 1ps

module rtl_tb_decode;

  logic        clk = 1'b1, rst_n = 1'b1;
  logic        enable = 1'b0, sign = 1'b0, over = 1'b0;
  logic [14:0] state = '0;
  logic [4:0]  count = '0;
  logic [9:0]  phase;
  logic signed [10:0] code;
  logic        valid, sign_seen, over_seen, wrapped;
  logic signed [5:0] count_step, fine_step;

  tdc_decode dut (
    .clk, .rst_n, .enable, .state, .count, .sign, .over,
    .phase, .code, .valid, .sign_seen, .over_seen, .count_step, .fine_step, .wrapped
  );

  integer stimulus, response, fields, enable_in, state_in, count_in, sign_in, over_in;
  initial begin
    stimulus = $fopen("stimulus.txt", "r");
    response = $fopen("response.txt", "w");
    if (stimulus == 0 || response == 0) $fatal(1, "rtl_tb_decode: cannot open the case files");
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    forever begin
      fields = $fscanf(stimulus, "%d %h %d %d %d\n", enable_in, state_in, count_in, sign_in, over_in);
      if (fields != 5) break;
      enable = 1'(enable_in);
      state  = 15'(state_in);
      count  = 5'(count_in);
      sign   = 1'(sign_in);
      over   = 1'(over_in);
      #5 clk = 1'b0;
      #1 $fwrite(response, "%0d %0d %0d %0d %0d %0d\n", phase, code, valid, count_step, fine_step, wrapped);
      #4 clk = 1'b1;
    end
    $fclose(response);
    $finish;
  end

endmodule
