`timescale 1ns / 1ps

module rtl_tb_step_gauge;

  logic        ref_clk = 1'b1, rst_n = 1'b0, divided = 1'b0, sample = 1'b0;
  logic [14:0] tdc_state;
  logic [4:0]  tdc_count;
  logic        tdc_sign, tdc_over;
  logic [9:0]  phase;
  logic signed [10:0] code;
  logic        valid, sign_seen, over_seen, wrapped;
  logic signed [5:0] count_step, fine_step;
  logic        sign_used, over_used;
  logic [10:0] code_used;
  logic [28:0] n_target;
  logic [23:0] gain_nominal, gain;
  logic        first_run_seen, ready;

  always #10 ref_clk = ~ref_clk;

  // the project's TDC model, with its step and over-range time from plusargs
  tdc_model tdc (.reference(ref_clk), .divided, .state(tdc_state), .count(tdc_count), .sign(tdc_sign), .over(tdc_over));

  tdc_decode decoder (
    .clk(ref_clk), .rst_n, .enable(1'b1),
    .state(tdc_state), .count(tdc_count), .sign(tdc_sign), .over(tdc_over),
    .phase, .code, .valid, .sign_seen, .over_seen, .count_step, .fine_step, .wrapped
  );

  step_gauge gauge (
    .clk(ref_clk), .rst_n, .clear(1'b0), .sample,
    .reading_sign(sign_used), .reading_over(over_used), .reading_code(code_used), .n_target, .gain_nominal,
    .first_run_seen, .gain, .ready
  );

  // one reading may be replaced while the gauge waits for the next run: by one of the wrong sign
  // (1), one over range (2) or, as a control, one in range with the reference first (3), all with
  // a code that would move the gain by a tenth or more if it were used
  integer bad = 0, bad_done = 0, waiting = 0;
  always_comb begin
    sign_used = sign_seen;
    over_used = over_seen;
    code_used = code;
    if (bad != 0 && waiting == 4 && !bad_done) begin
      sign_used = bad != 1;
      over_used = bad == 2;
      code_used = 11'd300;
    end
  end
  always @(negedge ref_clk) begin
    if (gauge.phase == 3'd2) waiting++;
    if (waiting == 5) bad_done = 1;
  end

  // divider edges a fixed period apart, the reference period plus the sweep per cycle
  real period_ns = 20.833;
  real sweep_ns = 0.833;
  initial begin
    void'($value$plusargs("sweep_ns=%f", sweep_ns));
    #(3.3);
    forever begin
      divided = 1'b1;
      #((20.0 + sweep_ns) / 2.0) divided = 1'b0;
      #((20.0 + sweep_ns) / 2.0);
    end
  end

  real    n_value;
  integer edges = 0, ready_edge = -1, sample_edges = 300;
  initial begin
    if (!$value$plusargs("n=%f", n_value)) n_value = 24.0;
    void'($value$plusargs("bad=%d", bad));
    void'($value$plusargs("sample_edges=%d", sample_edges));
    n_target = 29'($rtoi(n_value * 16777216.0));
    gain_nominal = 24'($rtoi(667.0 * 65536.0 / n_value));
    #25 rst_n = 1'b1;
    repeat (3) @(negedge ref_clk);
    sample = sample_edges > 0;
    while (edges < 400) begin
      @(negedge ref_clk);
      edges++;
      if (edges == sample_edges) sample = 1'b0;
      if (ready && ready_edge < 0) ready_edge = edges;
    end
    $display("CHECK ready %0d", ready);
    $display("CHECK ready_edge %0d", ready_edge);
    $display("CHECK gain_micro %0d", $rtoi(gain / 0.065536));
    $display("CHECK bad_done %0d", bad_done);
    $finish;
  end

endmodule
