# Loop peaking with spread off

**What failed.** With tones that keep the phase error under 0.3 output period, the model bench reads 3.5 to 3.8 dB of peaking at 1.2 GHz with spread off at tt (integer_1200, every start), against the specification's 2 dB. With spread on the same bench reads 1.2 to 2.4 dB.

**Cause.** The cancellation gain's update, not the loop filter. At integer N sign(e_q) averages -1/2, so the update integrates phi and moves g, and a change of g moves phi by the TDC target times dg/g. That second path adds phase lag below the loop's natural frequency. The linear calculation of the loop as built gives 1.47 dB without that path and 3.63 dB with it at the tt step, and the model's tone runs read 1.23 to 1.51 dB with g held once settled. The figures and the runs are in the failure note on loop peaking through the gain update. The earlier reading, that the loop itself peaks near 250 kHz, holds only with the update running. The table with a quarter of the slope read the same 3.6 to 3.8 dB because the path does not depend on the DAC's step. Tones of 0.05 period read only 1.57 to 1.70 dB, because the code then moves by a fraction of a DAC step and the response flattens (bandwidth 1.15 MHz), and the same tones read 0.71 to 1.25 dB with the update on first differences.

**Fix.** Not fixed. The loop filter meets 0.77 to 1.22 MHz and at most 1.71 dB over -20% to +25% of loop gain in the linear calculation, and the model bench reports the figure as it is. The update needs the change described in the failure note on loop peaking through the gain update.

**Run.** `signoff sim signoff/devspread.toml model --corner tt`, working tree, model fitted on schematic block runs. The finer table was run outside signoff on the same fitted model, one tone run a setting from reset at the first tone start. The tones of 0.05 period reran the four integer_1200 tone runs of the tt bench with their amplitudes scaled by 0.42, outside signoff, on the working tree and on a build with `qnc_lms` changed.
