`timescale 1ps/1fs
// behavioural oscillator and divider for the settling run, fitted at the corner by the loop bench
module dco_divider_stand_in (
  input  [3:0] band,
  input  [9:0] code,
  input  [4:0] modulus,
  output reg   div
);
  real f0, f1, f2, delay_ps, width_ps, period_ps, start_ps, load_ps;
  integer fd, status, count, held, fitted_band;

  function real frequency_hz(input integer c);
    frequency_hz = f0 + f1 * c + f2 * c * c;
  endfunction

  initial begin
    div = 1'b0;
    count = 0;
    load_ps = 0.0;

    fd = $fopen("stand_in.txt", "r");
    if (fd == 0) $fatal(1, "stand_in.txt missing");
    // the band is fixed in a stored-calibration run, and the bench checks the logic's band itself
    status = $fscanf(fd, "%d %f %f %f %f %f %f %d\n",
                     fitted_band, f0, f1, f2, delay_ps, width_ps, start_ps, held);
    if (status != 8) $fatal(1, "stand_in.txt: expected 8 fields, read %0d", status);
    $fclose(fd);

    #(start_ps);
    forever begin
      period_ps = 1.0e12 / frequency_hz(code);
      #(period_ps);

      count = count + 1;
      if (count >= held) begin
        count = 0;
        // a word below the divider's range only appears before reset releases
        if (modulus >= 8) held = modulus;
        load_ps = $realtime;
        div <= #(delay_ps) 1'b1;
        div <= #(delay_ps + width_ps) 1'b0;
      end
    end
  end
  // ngspice can hand an input over after a rejected step, up to one step late; the bench compares
  // these gaps with the lateness it reads from the log
  always @(modulus)
    $display("stand_in: modulus %0d arrived %0.1f ps after a load", modulus, $realtime - load_ps);
endmodule
