# Transistor run started at a code from down the triangle

**What failed.** The transistor run at tt drifted 12.9 ps a reference cycle before the step, half of the 24.93 ps TDC step that bounds it, although its oscillator ran within 0.014% of the fit at the stored code 565 (1.19929 GHz).

**Cause.** The stored code was the settling run's last DAC code. That run ends 79 cycles down the spread triangle, where the slope feed has lowered the code by 1.7 LSB (7.5 kHz a cycle at 349.2 kHz per LSB). The transistor run's logic starts the triangle again from its top, so the ring ran 0.058% slow for the frequency that the top needs.

**Fix.** The transistor run stores the settled code moved back to the triangle's top (`settling_top_code`): the mean DAC code of the settling run's last 32 rows, which dither by an LSB, plus the slope feed from the top to their mean cycle. On the settling runs at hand that is 567 at tt, which is also the fit's code for 1.2 GHz, and 515 at ss (fit code 514, last code 514). With the stored code 567 the tt run drifted 0.927 ps a cycle.

**Run.** `signoff sim signoff/devspread.toml loop --corner tt` on the working tree, schematic: the failure with 16 transistor cycles and the settling run's last code, the fix with 14 cycles and the code moved to the top.
