`timescale 1ps/1fs

module edge_oscillator_model (
  input  logic [3:0] band,
  input  logic [9:0] code,
  output logic       out,
  output real        frequency_hz
);

  localparam int BANDS = 16;

  real band_mid_hz [BANDS];
  real band_low [BANDS];
  real band_span [BANDS];
  real band_exponent [BANDS];
  real start_phase;
  real half_period_ps;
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

  initial begin
    load_default();
    if ($value$plusargs("osc_table=%s", table_file)) load_table(table_file);
    if (!$value$plusargs("osc_start_phase=%f", start_phase)) start_phase = 0.0;
  end

  // unknown controls run the ring at 1 GHz and are counted at each edge
  int unknown_controls = 0;

  function automatic real present_frequency;
    if ($isunknown(band) || $isunknown(code)) begin
      unknown_controls++;
      return 1.0e9;
    end
    return frequency(band, code);
  endfunction

  // each half period takes the frequency at its first edge, and edge times are
  // kept in a real so that rounding to the time precision does not build up
  real edge_ps;

  initial begin
    out = 1'b0;
    #0;
    frequency_hz = present_frequency();
    edge_ps = start_phase * 0.5e12 / frequency_hz;
    forever begin
      #(edge_ps - $realtime) out = ~out;
      frequency_hz = present_frequency();
      half_period_ps = 0.5e12 / frequency_hz;
      edge_ps += half_period_ps;
    end
  end

endmodule
