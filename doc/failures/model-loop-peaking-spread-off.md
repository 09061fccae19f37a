# Loop peaking with spread off

**What failed.** With tones that keep the phase error under 0.3 output period, the model bench reads 3.5 to 3.8 dB of peaking at 1.2 GHz with spread off at tt (integer_1200, every start), against the specification's 2 dB. With spread on the same bench reads 1.2 to 2.4 dB.

**Cause.** The loop itself peaks, near 250 kHz. With a table whose slope at band 3 was divided by four, so that the DAC's step no longer shapes the reading, integer_1200 read 3.63, 3.75 and 3.75 dB at tone amplitudes of 0.05, 0.15 and 0.3 output period, and spread_1200 read 1.71 dB. With the real DAC step, tones of 0.05 period read 1.65 to 1.9 dB because the code then moves by about a third of a step, and the former tones of 0.2% deviation read 1.5 dB because they compressed the response (see the note on tone runs beyond the lock detector's threshold). The figure of 1.2 dB in the loop's design calculation is therefore not reached by the built loop with spread off.

**Fix.** Not fixed. The loop filter and its gain normalisation are in the RTL, and the model bench reports the figure as it is.

**Run.** `signoff sim signoff/devspread.toml model --corner tt`, working tree, model fitted on schematic block runs. The finer table was run outside signoff on the same fitted model, one tone run a setting from reset at the first tone start.
