`timescale 1ps/1fs

module model_phase_check;

  logic [3:0] band = 4'd3;
  logic [9:0] code = 10'd500;
  logic [4:0] modulus = 5'd20;
  real        supply_shift = 0.0;
  real        frequency_hz, anchor_phase, anchor_ps;
  logic       divided, prescaled;
  logic       edge_oscillator, edge_divided, edge_prescaled;
  real        edge_frequency_hz;
  string      scenario;
  real        step_at_ps;
  int         new_code;
  real        new_shift;
  real        run_ps;
  int         held_edges;
  int         counted;
  int         start_band;
  int         start_code;

  oscillator_model dco (.band, .code, .supply_shift, .frequency_hz, .anchor_phase, .anchor_ps);
  divider_model divider (.frequency_hz, .anchor_phase, .anchor_ps, .modulus, .divided, .prescaled);

  // the edge model, stepped at every half period, for comparison
  edge_oscillator_model edge_dco (.band, .code, .out(edge_oscillator), .frequency_hz(edge_frequency_hz));
  edge_divider_model edge_divider (.oscillator(edge_oscillator), .modulus, .divided(edge_divided),
                                   .prescaled(edge_prescaled));

  always @(posedge divided) $display("divided %.4f", $realtime);
  always @(prescaled) if ($realtime > 0.0) $display("prescaled %.4f", $realtime);
  always @(posedge edge_divided) $display("edge_divided %.4f", $realtime);
  always @(edge_prescaled) if ($realtime > 0.0) $display("edge_prescaled %.4f", $realtime);

  // moduli as the logic writes them, well clear of the division's end
  int moduli [8] = '{24, 20, 26, 14, 17, 25, 22, 15};
  int next_modulus = 0;

  always @(posedge divided) begin
    #3000.0;
    modulus = moduli[next_modulus % 8];
    next_modulus++;
  end

  // code steps placed just ahead of an edge of the edge model, where both models change rate alike
  int steps [10] = '{1, -3, 37, -1, 2, -120, 5, 64, -9, 1};

  task automatic step_code_near_edge(input int delta);
    #(edge_dco.edge_ps - $realtime - 0.001);
    code = code + delta;
  endtask

  initial begin
    if (!$value$plusargs("scenario=%s", scenario)) $fatal(1, "model_phase_check: no +scenario given");
    if ($value$plusargs("band=%d", start_band)) band = start_band;
    if ($value$plusargs("code=%d", start_code)) code = start_code;
    if (!$value$plusargs("run_ns=%f", run_ps)) run_ps = 400.0;
    run_ps *= 1000.0;
    if (scenario == "code_step") begin
      if (!$value$plusargs("step_at_ps=%f", step_at_ps) || !$value$plusargs("new_code=%d", new_code))
        $fatal(1, "model_phase_check: a code step needs +step_at_ps and +new_code");
      #(step_at_ps) code = new_code;
    end else if (scenario == "supply_step") begin
      if (!$value$plusargs("step_at_ps=%f", step_at_ps) || !$value$plusargs("new_shift=%f", new_shift))
        $fatal(1, "model_phase_check: a supply step needs +step_at_ps and +new_shift");
      #(step_at_ps) supply_shift = new_shift;
    end else if (scenario == "hold") begin
      if (!$value$plusargs("step_at_ps=%f", step_at_ps) || !$value$plusargs("held_edges=%d", held_edges))
        $fatal(1, "model_phase_check: a prescaler hold needs +step_at_ps and +held_edges");
      #(step_at_ps) divider.hold_prescaler(held_edges);
    end else if (scenario == "counted") begin
      if (!$value$plusargs("counted=%d", counted)) $fatal(1, "model_phase_check: a counted start needs +counted");
      #1 divider.count_periods(counted);
    end else if (scenario == "compare") begin
      foreach (steps[k]) begin
        #(7300.0 + 1100.0 * k);
        step_code_near_edge(steps[k]);
        $display("code %0d at %.4f", code, $realtime);
      end
    end else if (scenario != "constant") begin
      $fatal(1, "model_phase_check: unknown scenario %s", scenario);
    end
  end

  initial begin
    #(1.0);
    $display("frequency %.6f", frequency_hz);
    #(run_ps - $realtime);
    $display("edges %0d at %.4f", dco.edges_at($realtime), $realtime);
    $display("last edge %.4f", dco.last_edge_ps($realtime));
    $display("unknown controls %0d", dco.unknown_controls);
    $finish;
  end

endmodule
