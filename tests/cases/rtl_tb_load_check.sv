`timescale 1ps/1fs

module rtl_tb_load_check;

  logic       armed = 1'b0;
  logic [4:0] modulus = 5'd23;
  logic       divided = 1'b0;
  real        change_ps, load_ps;
  int         falling = 0, unknown = 0, disarmed = 0;

  logic_load_check check (.armed, .modulus, .divided);

  // one word change and one divider edge, a rising edge unless +falling=1
  initial begin
    if (!$value$plusargs("change_ps=%f", change_ps)) $fatal(1, "no +change_ps");
    if (!$value$plusargs("load_ps=%f", load_ps)) $fatal(1, "no +load_ps");
    void'($value$plusargs("falling=%d", falling));
    void'($value$plusargs("unknown=%d", unknown));
    void'($value$plusargs("disarmed=%d", disarmed));
    divided = falling != 0;
    #(1.0) armed = !disarmed;
    fork
      #(change_ps) modulus = (unknown != 0) ? 5'bx : 5'd24;
      #(load_ps) divided = !divided;
    join
    #(5000.0);
    $display("violations %0d loads %0d changes %0d", check.violations, check.loads, check.changes);
    $finish;
  end

endmodule
