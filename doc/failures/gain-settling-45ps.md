# Gain settling with a 45 ps TDC step

**What failed.** With the cancellation gain updated on first differences, the logic bench case `search_1200_tdc_45ps` locks at 31.50 us against its 30 us limit, where it locked at 25.10 us with the update on e_q and phi. In the model bench at ss with a 45 ps step, the slowest of the 64 starts at 1.2 GHz (`spread_1200_step45ps_start8`) locks at 32.88 us against the specification's 30 us, where the slowest was 30.35 us before. The mean of those 64 starts fell from 28.05 to 27.15 us, and the other 63 lock by 29.44 us.

**Cause.** At a 45 ps step the gain preset starts 50% high, and lock waits for a window of 64 updates that moves g by less than g/64 at the larger step or g/256 at the normal one. With spread on at 1.2 GHz, N lies just below 24, so most differences of e_q are small and positive (their sign averaged +0.41 in the logic bench case after lock), and while the loop settles the gain follows the changes of phi. In the slow model start g passed its true value of 18.52 and reached 18.16 after the larger steps, and the next two windows moved it back by 0.7 and 0.6% against g/256 (0.39%), so the flag waited for the third. In the logic bench case the last windows at the larger step moved g by 1.6 and 2.1%, and those at the normal step by 0.3 to 1.0%. These window figures are read from the traces as spans of 64 changes of g, which are close to the logic's windows but not the same.

**Fix.** Skipping differences of e_q under a quarter period, tried on the same 64 starts, made it worse (mean 29.23 us, slowest 38.38 us). The gain is now preset from the TDC step measured during the loop start's sweep and counts as settled, so the update starts within about 1.5% of the true gain at the normal step. With that preset the case `search_1200_tdc_45ps` locks at 22.46 us and the slowest of the 128 lock runs at ss with a 45 ps step at 24.19 us.

**Run.** `SIGNOFF_DIR=build/lms/logic bash benches/logic/logic.sh` on the working tree, model (`failures = 1`, `reset_unknowns = 0`). The case with the update on e_q and phi was rerun with `vvp` on the logic bench built from the working tree with the former `qnc_lms`. `signoff sim signoff/devspread.toml model --corner ss --out build/lms/model_ss` on the working tree, model fitted on schematic block runs, against the ss run of the model bench on the tree before the change. The quarter-period rule was tried by rerunning the bench's own command lines for the 64 starts on a Verilator build of the working tree with that rule, outside signoff. The figures with the measured preset come from `benches/logic/logic.sh` and `signoff sim signoff/devspread.toml model --corner ss` on the tree of the commit that put the update on first differences.
