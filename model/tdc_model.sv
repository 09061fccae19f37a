`timescale 1ps/1fs

module tdc_model (
  input  logic        reference,
  input  logic        divided,
  output logic [14:0] state,
  output logic [4:0]  count,
  output logic        sign,
  output logic        over
);

  localparam int STAGES = 15;
  localparam int PHASES = 2 * STAGES;
  localparam int WRAP = PHASES * 32;

  real step_ps;
  real over_ps;
  real phase;
  real start_time;
  real start_phase;
  real elapsed;
  logic reference_seen = 1'b0;
  logic divided_seen = 1'b0;
  logic running = 1'b0;
  int windows = 0;
  int over_windows = 0;

  function automatic logic [14:0] ring_state(input int ph);
    logic [14:0] s;
    int k;
    k = ph % STAGES;
    s[0] = 1'b1;
    for (int i = 1; i < STAGES; i++) s[i] = (i % 2 == 1) ^ (i <= k);
    return (ph < STAGES) ? s : ~s;
  endfunction

  logic [14:0] states [PHASES];
  int whole;

  task show(input real p);
    whole = $rtoi(p) % WRAP;
    state = states[whole % PHASES];
    count = whole / PHASES;
  endtask

  task automatic open_window(input logic reference_first);
    sign = reference_first;
    over = 1'b0;
    start_time = $realtime;
    start_phase = phase;
    running = 1'b1;
    windows++;
  endtask

  task automatic stop_ring(input real at_time);
    phase = start_phase + (at_time - start_time) / step_ps;
    phase = phase - WRAP * $floor(phase / WRAP);
    running = 1'b0;
    show(phase);
  endtask

  initial begin
    if (!$value$plusargs("tdc_step_ps=%f", step_ps)) step_ps = 30.0;
    if (!$value$plusargs("tdc_over_ns=%f", over_ps)) over_ps = 8.0;
    over_ps = over_ps * 1000.0;
    if (!$value$plusargs("tdc_start_phase=%f", phase)) phase = 0.5;
    if (step_ps <= 0.0) $fatal(1, "tdc_model: step must be positive");
    for (int ph = 0; ph < PHASES; ph++) states[ph] = ring_state(ph);
    sign = 1'b1;
    over = 1'b0;
    show(phase);
  end

  // window flops, cleared once both edges have arrived
  always @(posedge reference)
    if (!reference_seen) begin
      reference_seen = 1'b1;
      if (divided_seen) begin
        if (running) stop_ring($realtime);
        reference_seen = 1'b0;
        divided_seen = 1'b0;
      end else open_window(1'b1);
    end

  always @(posedge divided)
    if (!divided_seen) begin
      divided_seen = 1'b1;
      if (reference_seen) begin
        if (running) stop_ring($realtime);
        reference_seen = 1'b0;
        divided_seen = 1'b0;
      end else open_window(1'b0);
    end

  // a running ring is shown every 250 ps, which is enough for a read that
  // falls inside a window and keeps long windows cheap to simulate
  localparam real TICK_PS = 250.0;

  always begin
    wait (running);
    while (running) begin
      elapsed = $realtime - start_time;
      if (elapsed >= over_ps - 0.01) begin
        stop_ring(start_time + over_ps);
        over = 1'b1;
        over_windows++;
      end else begin
        show(start_phase + elapsed / step_ps);
        #((over_ps - elapsed < TICK_PS) ? over_ps - elapsed : TICK_PS);
      end
    end
  end

endmodule
