`timescale 1ps/1fs

module logic_load_check #(
  parameter real SETUP_PS = 1000.0,
  parameter real HOLD_PS  = 1000.0
) (
  input logic       armed,
  input logic [4:0] modulus,
  input logic       divided
);

  int  violations = 0;
  int  loads = 0;
  int  changes = 0;
  real first_ps = -1.0;
  real last_change_ps = -1.0e12;
  real last_load_ps = -1.0e12;
  real closest_ps = 1.0e12;

  // The holding register takes the word at the rising divider edge, so a change from SETUP_PS
  // before that edge to HOLD_PS after it may be loaded torn. An unknown word counts as a change.

  task automatic violation(input real distance_ps);
    violations++;
    if (first_ps < 0.0) first_ps = $realtime;
    $display("  %0.3f us: word %b changed %.0f ps from a divider load edge", $realtime / 1.0e6, modulus,
             distance_ps);
  endtask

  always @(modulus) if (armed) begin
    changes++;
    last_change_ps = $realtime;
    if ($realtime - last_load_ps < closest_ps) closest_ps = $realtime - last_load_ps;
    if ($isunknown(modulus) || $realtime - last_load_ps < HOLD_PS) violation($realtime - last_load_ps);
  end

  always @(posedge divided) if (armed) begin
    loads++;
    last_load_ps = $realtime;
    if ($realtime - last_change_ps < closest_ps) closest_ps = $realtime - last_change_ps;
    if ($isunknown(modulus) || $realtime - last_change_ps < SETUP_PS) violation(last_change_ps - $realtime);
  end

endmodule
