# Lock time with a 45 ps TDC step at ss

**What failed.** With the TDC step set to 45 ps, the step the extracted ring may reach at ss, the slowest of 128 lock runs at ss took 31.09 us against the specification's 30 us, 2.9 us more than with the fitted schematic step of 32.76 ps (28.18 us).

**Cause.** The cancellation gain's preset assumes a 30 ps step, so at 45 ps it starts 50% high and the modulator's error is cancelled poorly until the LMS has pulled the gain in, which the lock detector waits for. The mean over the 128 starts rose from 25.97 to 28.04 us, and the slowest starts of the phase sweep already left under 2 us.

**Fix.** The loop start of commit d0cb2e7, which sweeps the divider edge to the reference edge before the loop starts, brought the slowest run to 30.35 us. The sequencer now measures the TDC step during that sweep (`step_gauge`) and presets the cancellation gain from it, counted as settled, and the gain's update works on first differences. With both the slowest of the 128 runs at ss with a 45 ps step locks at 24.19 us.

**Run.** The model part of `benches/model/model.py` on the logic of commit be1f5dd, outside signoff, with the ss table and fits of `signoff sim signoff/devspread.toml model --corner ss`, working tree, model fitted on schematic block runs, `+tdc_step_ps=45` in every lock run. The figure with the loop start comes from `signoff sim signoff/devspread.toml model --corner ss` on the logic of commit d0cb2e7 with the bench of the commit that added this note. The figures with the loop start and with the measured preset come from `signoff sim signoff/devspread.toml model --corner ss` on the trees of commits 53e0eaa and 4cc2234.
