# Oscillator model runs 1 ppm fast

At band 5 and code 526 the oscillator model gave 1196882360.8 Hz over 1000 edges against 1196881049.6 Hz from its table, an error of about 1.1 ppm.

Each half period was passed to a delay as a real number and rounded to the 1 fs time precision. The rounding had the same sign at every edge, so it built up as a frequency error, which the loop then had to correct.

The model now keeps the ideal time of the next edge in a real and waits for the difference from the present time, so the rounding no longer builds up. The same check then gives 1196881050.1 Hz.

Run: `benches/logic/logic_oscillator_check.sv` at band 5 and code 526, before and after the fix.
