`timescale 1ps/1fs

module oscillator_model (
  input  logic [3:0] band,
  input  logic [9:0] code,
  input  real        supply_shift,
  output real        frequency_hz,
  output real        anchor_phase,
  output real        anchor_ps
);

  localparam int BANDS = 16;

  real band_mid_hz [BANDS];
  real band_low [BANDS];
  real band_span [BANDS];
  real band_exponent [BANDS];
  real start_phase;
  real edge_before_anchor_ps = 0.0;
  string table_file;

  function automatic real frequency(input int b, input int c);
    return band_mid_hz[b] * ((band_low[b] + band_span[b] * c / 1024.0) ** band_exponent[b]);
  endfunction

  // default table until the block benches supply fits
  task automatic load_default;
    for (int b = 0; b < BANDS; b++) begin
      band_mid_hz[b] = 1.75e9 / (1.08 ** b);
      band_low[b] = 0.8;
      band_span[b] = 0.4;
      band_exponent[b] = 0.9;
    end
  endtask

  // one line a band: band mid_hz low span exponent
  task automatic load_table(input string path);
    int fd, b, fields;
    bit [BANDS-1:0] loaded = '0;
    real mid, low, span, exponent;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "oscillator_model: cannot open table %s", path);
    forever begin
      fields = $fscanf(fd, "%d %f %f %f %f\n", b, mid, low, span, exponent);
      if (fields < 0) break;
      if (fields != 5 || b < 0 || b >= BANDS) $fatal(1, "oscillator_model: unreadable line in %s", path);
      band_mid_hz[b] = mid;
      band_low[b] = low;
      band_span[b] = span;
      band_exponent[b] = exponent;
      loaded[b] = 1'b1;
    end
    $fclose(fd);
    if (!(&loaded)) $fatal(1, "oscillator_model: %s lacks a band", path);
  endtask

  // unknown controls run the ring at 1 GHz and are counted at each change
  int unknown_controls = 0;

  function automatic real present_frequency;
    if ($isunknown(band) || $isunknown(code)) begin
      unknown_controls++;
      return 1.0e9;
    end
    return frequency(band, code) * (1.0 + supply_shift);
  endfunction

  // phase in cycles, rising edges at whole cycles:
  //   phase(t) = anchor_phase + frequency_hz (t - anchor_ps)
  function automatic real phase_at(input real t_ps);
    return anchor_phase + (t_ps - anchor_ps) * 1.0e-12 * frequency_hz;
  endfunction

  function automatic real time_at(input real phase);
    return anchor_ps + (phase - anchor_phase) * 1.0e12 / frequency_hz;
  endfunction

  function automatic longint edges_at(input real t_ps);
    return longint'($floor(phase_at(t_ps)));
  endfunction

  function automatic real last_edge_ps(input real t_ps);
    real whole;
    whole = $floor(phase_at(t_ps));
    return (whole >= anchor_phase) ? time_at(whole) : edge_before_anchor_ps;
  endfunction

  // a control change closes the phase at the present time and starts a new segment
  task automatic retune;
    edge_before_anchor_ps = last_edge_ps($realtime);
    anchor_phase = phase_at($realtime);
    anchor_ps = $realtime;
    frequency_hz = present_frequency();
  endtask

  // the start phase is in half periods, so 0 puts a rising edge at time zero
  initial begin
    load_default();
    if ($value$plusargs("osc_table=%s", table_file)) load_table(table_file);
    if (!$value$plusargs("osc_start_phase=%f", start_phase)) start_phase = 0.0;
    if (start_phase < 0.0 || start_phase >= 2.0) $fatal(1, "oscillator_model: start phase outside 0 to 2 half periods");
    anchor_ps = 0.0;
    anchor_phase = 1.0 - start_phase / 2.0;
    frequency_hz = present_frequency();
    edge_before_anchor_ps = 0.0;
  end

  always @(band or code or supply_shift) retune();

endmodule
