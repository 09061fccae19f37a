`timescale 1ps/1fs

module reference_source (
  output logic clock,
  output real  offset_ps
);

  real period_ps;
  real duty;
  real step_at_ps;
  real step_ps;
  real modulation_ps;
  real modulation_hz;
  real modulation_at_ps;
  real stop_at_ps;
  real stop_for_ps;
  real delay_ps;
  real edge_ps;
  real next_ps;
  real next_offset_ps = 0.0;
  longint cycle = 0;

  function automatic real offset(input real t);
    real value;
    value = (t >= step_at_ps) ? step_ps : 0.0;
    if (modulation_ps != 0.0 && t >= modulation_at_ps)
      value += modulation_ps * $sin(2.0 * 3.14159265358979 * modulation_hz * (t - modulation_at_ps) * 1.0e-12);
    return value;
  endfunction

  initial begin
    if (!$value$plusargs("ref_period_ps=%f", period_ps)) period_ps = 20000.0;
    if (!$value$plusargs("ref_duty=%f", duty)) duty = 0.5;
    if (!$value$plusargs("ref_step_at_ns=%f", step_at_ps)) step_at_ps = 1.0e12;
    if (!$value$plusargs("ref_step_ps=%f", step_ps)) step_ps = 0.0;
    if (!$value$plusargs("ref_modulation_ps=%f", modulation_ps)) modulation_ps = 0.0;
    if (!$value$plusargs("ref_modulation_hz=%f", modulation_hz)) modulation_hz = 0.0;
    if (!$value$plusargs("ref_modulation_at_ns=%f", modulation_at_ps)) modulation_at_ps = 0.0;
    if (!$value$plusargs("ref_stop_at_ns=%f", stop_at_ps)) stop_at_ps = 1.0e12;
    if (!$value$plusargs("ref_stop_for_ns=%f", stop_for_ps)) stop_for_ps = 0.0;
    if (!$value$plusargs("ref_delay_ps=%f", delay_ps)) delay_ps = 0.0;
    if (delay_ps < 0.0 || delay_ps >= period_ps) $fatal(1, "reference_source: delay outside one period");
    step_at_ps *= 1000.0;
    stop_at_ps *= 1000.0;
    modulation_at_ps *= 1000.0;
    stop_for_ps *= 1000.0;
    clock = 1'b0;
    offset_ps = 0.0;
    next_offset_ps = offset(period_ps / 2.0 + delay_ps);
    edge_ps = period_ps / 2.0 + delay_ps + next_offset_ps;

    // rising edges at (k + 1/2) T plus the delay and the offset
    forever begin
      #(edge_ps - $realtime);
      offset_ps = next_offset_ps;
      if ($realtime < stop_at_ps || $realtime >= stop_at_ps + stop_for_ps) begin
        clock = 1'b1;
        #(period_ps * duty) clock = 1'b0;
      end
      cycle++;
      next_ps = (cycle + 0.5) * period_ps + delay_ps;
      next_offset_ps = offset(next_ps);
      edge_ps = next_ps + next_offset_ps;
    end
  end

endmodule
