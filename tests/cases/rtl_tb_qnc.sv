`timescale 1ns / 1ps

module rtl_tb_qnc;

  logic        clk = 1'b1, rst_n = 1'b1;
  logic        load = 1'b0, run = 1'b0, code_valid = 1'b0, sign_seen = 1'b0, over_seen = 1'b0, settled = 1'b0;
  logic [23:0] gain_preset = '0;
  logic [15:0] c0 = '0;
  logic signed [10:0] code = '0;
  logic signed [27:0] error = '0;
  logic signed [23:0] phi;
  logic signed [31:0] error_used;
  logic [23:0] gain;
  logic        gain_settled;

  // the code in the parts the decoder gives, zero when invalid
  logic signed [5:0] count_step, fine_step;
  assign count_step = code_valid ? 6'(code / 30) : 6'sd0;
  assign fine_step  = code_valid ? 6'(code % 30) : 6'sd0;

  logic preset_settled;
  initial if (!$value$plusargs("preset_settled=%d", preset_settled)) preset_settled = 1'b0;

  qnc_lms dut (.clk, .rst_n, .load, .preset_settled, .run, .gain_preset, .c0, .count_step, .fine_step, .wrapped(1'b0),
               .code_valid, .sign_seen, .over_seen, .settled, .error, .target_next(32'sd0), .phi, .error_used, .gain, .gain_settled);

  // phi is sampled before the edge that consumes it, the gain after
  integer stimulus, response, fields;
  integer load_in, run_in, preset_in, c0_in, code_in, valid_in, sign_in, over_in, settled_in, error_in;
  initial begin
    stimulus = $fopen("stimulus.txt", "r");
    response = $fopen("response.txt", "w");
    if (stimulus == 0 || response == 0) $fatal(1, "rtl_tb_qnc: cannot open the case files");
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    forever begin
      fields = $fscanf(stimulus, "%d %d %d %d %d %d %d %d %d %d\n", load_in, run_in, preset_in, c0_in,
                       code_in, valid_in, sign_in, over_in, settled_in, error_in);
      if (fields != 10) break;
      load = 1'(load_in);
      run = 1'(run_in);
      gain_preset = 24'(preset_in);
      c0 = 16'(c0_in);
      code = 11'(code_in);
      code_valid = 1'(valid_in);
      sign_seen = 1'(sign_in);
      over_seen = 1'(over_in);
      settled = 1'(settled_in);
      error = 28'(error_in);
      #4 $fwrite(response, "%0d %0d ", phi, error_used);
      #1 clk = 1'b0;
      #1 $fwrite(response, "%0d %0d\n", gain, gain_settled);
      #4 clk = 1'b1;
    end
    $fclose(response);
    $finish;
  end

endmodule
