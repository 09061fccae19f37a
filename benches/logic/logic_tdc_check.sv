`timescale 1ps/1fs

module logic_tdc_check;

  logic reference = 1'b0;
  logic divided = 1'b0;
  logic [14:0] state;
  logic [4:0] count;
  logic sign;
  logic over;
  real window_ps;
  int fd;
  int fields;
  string windows_file;

  tdc_model tdc (.reference, .divided, .state, .count, .sign, .over);

  // one signed window a line, positive when the reference leads
  initial begin
    if (!$value$plusargs("windows=%s", windows_file)) $fatal(1, "logic_tdc_check: no +windows given");
    fd = $fopen(windows_file, "r");
    if (fd == 0) $fatal(1, "logic_tdc_check: cannot open %s", windows_file);
    #1000;
    while (!$feof(fd)) begin
      fields = $fscanf(fd, "%f\n", window_ps);
      if (fields != 1) $fatal(1, "logic_tdc_check: unreadable window");
      if (window_ps >= 0.0) begin
        reference = 1'b1;
        #(window_ps) divided = 1'b1;
      end else begin
        divided = 1'b1;
        #(-window_ps) reference = 1'b1;
      end
      #(10000.0) $display("window %.3f sign %b over %b state %b count %0d", window_ps, sign, over, state, count);
      reference = 1'b0;
      divided = 1'b0;
      #(20000.0 - (window_ps < 0.0 ? -window_ps : window_ps));
    end
    $finish;
  end

endmodule
