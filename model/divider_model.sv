`timescale 1ps/1fs

module divider_model (
  input  real        frequency_hz,
  input  real        anchor_phase,
  input  real        anchor_ps,
  input  logic [4:0] modulus,
  output logic       divided,
  output logic       prescaled
);

  real retime_ps;
  logic [4:0] held = 5'd24;
  int out_of_range = 0;
  int unknown_moduli = 0;

  // rising edges of the oscillator are counted from its start: edge k lies at phase k
  longint division_end = 24;
  longint fall_edge = 12;
  longint prescale_edge = 8;
  longint next_edge;
  bit     fired;
  event   rescheduled;

  function automatic real edge_ps(input longint index);
    return anchor_ps + (index - anchor_phase) * 1.0e12 / frequency_hz;
  endfunction

  // the holding register takes the logic's word at the start of each division
  // cycle, so a word written at ref cycle k is counted from div edge k+1 to k+2
  task automatic end_division;
    divided <= #(retime_ps) 1'b1;
    if ($isunknown(modulus)) unknown_moduli++;
    else begin
      if (modulus < 8) out_of_range++;
      held = (modulus < 8) ? 5'd8 : modulus;
    end
    fall_edge = division_end + held / 2;
    division_end += held;
  endtask

  // monitor prescaler, divide by 16
  task automatic toggle_prescaler;
    prescaled <= #(retime_ps) ~prescaled;
    prescale_edge += 8;
  endtask

  // a bench may hold the prescaler back by whole oscillator periods
  task automatic hold_prescaler(input int periods_held);
    prescale_edge += periods_held;
    -> rescheduled;
  endtask

  // a bench may set how many periods the division under way has counted at the last edge
  task automatic count_periods(input int counted);
    longint last_edge;
    if (counted < 0 || counted >= held) $fatal(1, "divider_model: %0d periods counted of %0d", counted, held);
    last_edge = longint'($floor(anchor_phase + ($realtime - anchor_ps) * 1.0e-12 * frequency_hz));
    division_end = last_edge + held - counted;
    fall_edge = (counted < held / 2) ? last_edge + held / 2 - counted : -1;
    -> rescheduled;
  endtask

  initial begin
    if (!$value$plusargs("divider_retime_ps=%f", retime_ps)) retime_ps = 150.0;
    divided = 1'b0;
    prescaled = 1'b0;

    // the oscillator sets its phase at time zero
    #1;

    // wait for the next edge that acts, or for the oscillator to change its rate
    forever begin
      next_edge = (division_end < prescale_edge) ? division_end : prescale_edge;
      if (fall_edge > 0 && fall_edge < next_edge) next_edge = fall_edge;
      fired = 1'b0;
      fork
        begin
          #((edge_ps(next_edge) > $realtime) ? edge_ps(next_edge) - $realtime : 0.0);
          fired = 1'b1;
        end
        @(frequency_hz or anchor_ps or anchor_phase or rescheduled);
      join_any
      disable fork;
      if (fired) begin
        if (next_edge == division_end) end_division();
        else if (next_edge == fall_edge) begin
          divided <= #(retime_ps) 1'b0;
          fall_edge = -1;
        end
        if (next_edge == prescale_edge) toggle_prescaler();
      end
    end
  end

endmodule
