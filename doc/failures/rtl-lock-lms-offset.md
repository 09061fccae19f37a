# Cancellation gain dragged away by the pull-in offset

**What failed.** With the gain preset and the DAC code preset forced to their true values (38.15 raw steps per output period and code 600 at 0.8 GHz, ss), the slowest of 64 lock runs at 0.8 GHz still took 26.79 us, and in that run the gain rose from 38.15 to 46.0 during pull-in before it came back.

**Cause.** At N 16 with spread the fraction of N lies near 1, so e_q is a slow sawtooth whose sign stays the same for tens of cycles. The phase kept an offset of about -0.25 period for 30 cycles at the end of pull-in, inside the window that lets the LMS update, and the sign-data update integrated that offset into the gain at the larger first step.

**Fix.** The update first took phi less its running mean over about 8 cycles, and now works on first differences of e_q and phi (the failure note on loop peaking through the gain update), in which a constant phase offset has no part. With the true gain preset alone the slowest runs then locked in 24.73 us at 0.8 GHz and 24.21 us at 1.2 GHz. With the measured gain, which counts as settled and is updated at the normal step, one run at 0.8 GHz with a 45 ps step still drifted 2% during pull-in and locked at 26.50 us against the design's aim of 25 us.

The first version of the mean also followed over-range rows, whose phi of 4 periods moves the mean by half a period, which the update then reads as a phase error of the opposite sign for several cycles. In the logic bench's case `spread_800_ff_late_target` (target 2900 ps, 4 ns over-range time, stored calibration) lock was asserted at 38.48 us while the cancelled error stayed beyond half a period and dropped at 39.30 us, and the case failed with 1451 cycles in lock. The mean then followed only rows with a valid code within one period, and the case passes with 2623 cycles in lock and all 15 over-range readings held (`SIGNOFF_DIR=build/lock/logic1 LOGIC_CASES="spread_800_ff_late_target spread_800_ff" bash benches/logic/logic.sh`, working tree, model).

**Run.** The model bench's 128 lock runs at ss (16 reference delays, 4 oscillator phases, 0.8 and 1.2 GHz with spread) repeated outside signoff on Verilator builds of the working tree, with the preset forced through a plusarg added outside the tree for the first figures, model fitted on schematic block runs, with the fits and over-range time of `signoff sim signoff/devspread.toml model --corner ss`. With the update on first differences and the measured preset the slowest of the 128 runs at ss took 23.81 us, and 24.19 us with a 45 ps step (`signoff sim signoff/devspread.toml model --corner ss` on the tree of the commit that made the change).
