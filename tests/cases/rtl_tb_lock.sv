`timescale 1ns / 1ps

module rtl_tb_lock;

  logic        clk = 1'b1, rst_n = 1'b1;
  logic        lor = 1'b0, run = 1'b0, phi_valid = 1'b0, skip = 1'b0, at_rail = 1'b0, gain_settled = 1'b0;
  logic signed [23:0] phi = '0;
  logic [9:0]  lock_cycles = 10'd64;
  logic        lock, lol, settled;
  logic        lock_during_lor, lol_during_lor;

  lock_detect dut (.clk, .rst_n, .lor, .run, .phi, .phi_valid, .skip, .at_rail, .gain_settled, .lock_cycles,
                   .lock, .lol, .settled);

  // a lor pulse lies between two falling edges, so only the asynchronous path can act
  integer stimulus, response, fields, run_in, phi_in, valid_in, rail_in, lor_in, cycles_in, gain_in, skip_in;
  initial begin
    stimulus = $fopen("stimulus.txt", "r");
    response = $fopen("response.txt", "w");
    if (stimulus == 0 || response == 0) $fatal(1, "rtl_tb_lock: cannot open the case files");
    #1 rst_n = 1'b0;
    #1 rst_n = 1'b1;
    forever begin
      fields = $fscanf(stimulus, "%d %d %d %d %d %d %d %d\n", run_in, phi_in, valid_in, rail_in, lor_in, cycles_in,
                       gain_in, skip_in);
      if (fields != 8) break;
      run         = 1'(run_in);
      phi         = 24'(phi_in);
      phi_valid   = 1'(valid_in);
      at_rail     = 1'(rail_in);
      lock_cycles = 10'(cycles_in);
      gain_settled = 1'(gain_in);
      skip        = 1'(skip_in);
      #5 clk = 1'b0;
      #1 lock_during_lor = lock;
      lol_during_lor = lol;
      if (lor_in != 0) begin
        #1 lor = 1'b1;
        #1 lock_during_lor = lock;
        lol_during_lor = lol;
        #1 lor = 1'b0;
      end else #3;
      $fwrite(response, "%0d %0d %0d %0d %0d\n", lock, lol, settled, lock_during_lor, lol_during_lor);
      #1 clk = 1'b1;
    end
    $fclose(response);
    $finish;
  end

endmodule
