# Over-range readings in lock entering the filter

**What failed.** With the TDC's over-range timer at 4.0 ns, as it ends windows at ff once it is tuned for the ss, −40 C read, and the target 0.4 ns past the 2.5 ns that the former default of 2.0 periods gave at 0.8 GHz, 12 of 2498 readings in lock at 0.8 GHz with spread on were over range. Each entered the filter as 4 periods and moved the DAC code by up to 51 codes in one cycle. The code swung between 457 and 523 in lock, phi reached 0.345 period (0.067 rms) against 0.035 (0.012 rms) with the readings held, and each such reading cleared the lock detector's 16-cycle mean.

**Cause.** The TDC target was a register in output periods, so the same value put the window 50% later at 0.8 GHz than at 1.2 GHz. At 2.5 ns, lock windows at 0.8 GHz already reached 3.72 ns in the model, with no margin left for the timer's spread or for noise. An over-range reading carries no code and always entered as ±4 periods, which pull-in needs but which in lock is a large false error.

**Fix.** The host sets the target as a time (TDC_TARGET, 1900 ps by default), which the register block converts to periods of the applied N, so lock windows at 0.8 GHz reach 3.11 ns. An over-range reading while lock is set holds the filter's state and the DAC code for that cycle, and the lock detector leaves its row out of the mean while still counting it towards the four that drop lock. In pull-in it enters as before.

**Run.** Logic bench case `spread_800_ff_late_target` (`benches/logic/logic.sh`, model, 18.8 ps TDC step, `+tdc_over_ns=4.0`, target 2900 ps) on a copy of the tree with `over_hold` tied low, against the same case with the hold, where all 15 readings in lock were held with the code unchanged. The 3.72 ns is the same case with the target at 2500 ps. `tests/test_rtl_loop.py::test_over_range_held_in_lock_and_entered_in_pull_in` fails with the hold tied low (57 codes moved in lock).
