`timescale 1ns / 1ps

module rtl_tb_filter;

  logic        clk = 1'b1, rst_n = 1'b1;
  logic        run = 1'b0, hold = 1'b0;
  logic [9:0]  preset_code = '0;
  logic signed [10:0] code = '0;
  logic signed [31:0] target = '0;
  logic [23:0] reciprocal = '0;
  logic [23:0] k2 = '0;
  logic signed [31:0] feed = '0;
  logic [9:0]  dac_code;
  logic        at_rail;

  // the target of a row is also given ahead, as it stays the same from row to row. The kind
  // selects it (0), zero (1), or an over-range reading of +4 (2) or -4 periods (3).
  logic [1:0]  target_kind = 2'd1;

  // the code in the parts the decoder gives, 30 count_step + fine_step, without a wrap
  logic signed [5:0] count_step, fine_step;
  assign count_step = 6'(code / 30);
  assign fine_step  = 6'(code % 30);

  loop_filter dut (.clk, .rst_n, .run, .hold, .preset_code, .count_step, .fine_step, .wrapped(1'b0), .sign(1'b1),
                   .target_kind, .target_ahead(target), .reciprocal, .k2, .feed, .dac_code, .at_rail);

  integer stimulus, response, fields, run_in, preset_in, code_in, target_in, reciprocal_in, k2_in, feed_in;
  integer kind_in, hold_in;
  initial begin
    stimulus = $fopen("stimulus.txt", "r");
    response = $fopen("response.txt", "w");
    if (stimulus == 0 || response == 0) $fatal(1, "rtl_tb_filter: cannot open the case files");
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    forever begin
      fields = $fscanf(stimulus, "%d %d %d %d %d %d %d %d %d\n", run_in, preset_in, code_in, target_in,
                       reciprocal_in, k2_in, feed_in, kind_in, hold_in);
      if (fields != 9) break;
      run         = 1'(run_in);
      preset_code = 10'(preset_in);
      code        = 11'(code_in);
      target      = 32'(target_in);
      reciprocal  = 24'(reciprocal_in);
      k2          = 24'(k2_in);
      feed        = 32'(feed_in);
      target_kind = 2'(kind_in);
      hold        = 1'(hold_in);
      #5 clk = 1'b0;
      #1 $fwrite(response, "%0d %0d\n", dac_code, at_rail);
      #4 clk = 1'b1;
    end
    $fclose(response);
    $finish;
  end

endmodule
