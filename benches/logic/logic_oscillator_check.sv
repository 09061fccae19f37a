`timescale 1ps/1fs

module logic_oscillator_check;

  logic [3:0] band;
  logic [9:0] code;
  logic out;
  real frequency_hz;
  real first_edge_ps;
  int edges;

  oscillator_model dco (.band, .code, .out, .frequency_hz);

  always @(posedge out) begin
    if (edges == 0) first_edge_ps = $realtime;
    edges++;
  end

  // frequency from the table and from 1000 edges
  initial begin
    band = 4'd5;
    code = 10'd526;
    #1;
    edges = 0;
    wait (edges == 1001);
    $display("band %0d code %0d table %.1f edges %.1f", band, code, frequency_hz,
             1000.0e12 / ($realtime - first_edge_ps));
    band = 4'd12;
    code = 10'd0;
    repeat (2) @(posedge out);
    $display("band %0d code %0d table %.1f", band, code, frequency_hz);
    $finish;
  end

endmodule
