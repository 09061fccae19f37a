# Model and transistors part at the major carry at ss

**What failed.** At ss the transistor run's oscillator periods after the 400 ps step disagreed with the model's by 41.4% (`agree_period_pct`, limit 20%), while the DAC codes agreed within 7.97%. The transistor figures all held: drift −9.45 ps a cycle against a 32.99 ps TDC step, the step read as −0.5146 period, and the period lengthened by 455 fs after it.

**Cause.** The ss loop runs at the major carry. The stored code was 516 (fit code 514 for 1.2 GHz in band 2), and the step's correction took the code to 510 at the falling edge 90.5 ns after the train's first edge, so every DAC bit switched at once. In the 4 ns after that edge the ring's period was 2.6 ps shorter than at the start and in the next 4 ns 0.6 ps shorter, and the new period was reached only about 20 ns later. At tt a step from 565 to 561 lengthened the period by 1.1 ps within 8 ns, with no shorter period on the way. The model moves the oscillator to the new code's frequency at once, so its period in the first three cycles after the step was 1.46, 0.62 and 0.21 ps longer than the transistors', and from the fourth on the two stayed within 0.14 ps.

**Fix.** None in the bench, since the model is not fitted to the transistors and the band choice follows the sequencer. The charge error at the major carry and the kick on vbp belong to the DAC (see the charge error at the major carry), and a band choice that keeps the lock code away from 512 belongs to the sequencer. The row stays missed at ss.

**Run.** `signoff sim signoff/devspread.toml loop --corner ss` on the working tree with 14 transistor cycles and the stored code taken from the settling run's last row, schematic; periods read in 4 ns bins from the transistor run's oscillator trace.
