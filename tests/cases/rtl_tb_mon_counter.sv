`timescale 1ns / 1ps

module rtl_tb_mon_counter;

  logic       mon_clk = 1'b0, rst_n = 1'b1;
  logic [5:0] mon_gray;

  mon_counter dut (.mon_clk, .rst_n, .mon_gray);

  integer failures = 0, unknowns = 0;

  task automatic report(input string name, input bit good, input string value);
    if (good) $display("PASS %s %s", name, value);
    else begin
      $display("FAIL %s %s", name, value);
      failures++;
    end
  endtask

  function automatic int binary_of(input logic [5:0] gray);
    logic [5:0] value;
    value[5] = gray[5];
    for (int i = 4; i >= 0; i--) value[i] = value[i+1] ^ gray[i];
    binary_of = value;
  endfunction

  function automatic int bits_set(input logic [5:0] value);
    bits_set = 0;
    for (int i = 0; i < 6; i++) bits_set += value[i];
  endfunction

  // 7.143 ns, about 140 MHz
  task automatic edge_count(input int edges, output int single_bit, output int counted);
    logic [5:0] last;
    single_bit = 1;
    last = mon_gray;
    for (int k = 0; k < edges; k++) begin
      #3.571 mon_clk = 1'b1;
      #0.001;
      if ((^mon_gray) === 1'bx) unknowns++;
      if (bits_set(mon_gray ^ last) != 1 && k >= 2) single_bit = 0;
      last = mon_gray;
      #3.571 mon_clk = 1'b0;
    end
    counted = binary_of(mon_gray);
  endtask

  initial begin
    int single_bit, counted;

    // reset with mon_clk held still
    #1 rst_n = 1'b0;
    #20 report("reset_held_clock", mon_gray === 6'd0, $sformatf("%0d", mon_gray));
    rst_n = 1'b1;
    #20 report("release_held_clock", mon_gray === 6'd0, $sformatf("%0d", mon_gray));

    // counting starts on the third edge after release, the first two release the reset
    edge_count(2, single_bit, counted);
    report("release_edges", counted == 0, $sformatf("%0d", counted));
    edge_count(1, single_bit, counted);
    report("first_count", counted == 1, $sformatf("%0d", counted));

    // one bit changes an edge, through two wraps
    edge_count(150, single_bit, counted);
    report("gray_single_bit", single_bit == 1, $sformatf("%0d", single_bit));
    report("count_wraps", counted == (151 % 64), $sformatf("%0d", counted));

    // reset again mid-count, mon_clk held high
    #2 mon_clk = 1'b1;
    #1 rst_n = 1'b0;
    #5 report("reset_held_high", mon_gray === 6'd0, $sformatf("%0d", mon_gray));
    #5 rst_n = 1'b1;
    #3 mon_clk = 1'b0;

    report("no_unknown", unknowns == 0 && (^mon_gray) !== 1'bx, $sformatf("%0d", unknowns));
    $display("rtl_tb_mon_counter: %0d failures", failures);
    $finish;
  end

endmodule
