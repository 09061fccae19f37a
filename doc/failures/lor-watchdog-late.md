# Loss of reference flagged three edges late

**What failed.** With the reference stopped, the watchdog set `lor` 19 `mon_clk` edges after the last change of the reference toggle (watchdog unit bench), against the 16 cycles that the design review's cover for DR-6 asks for.

**Cause.** The quiet count of 16 cycles started only after the two synchroniser flops and the flop that detects a change, so those three edges came on top of it.

**Fix.** The quiet count is 13 cycles, so `lor` is set on the 16th edge after the last toggle. The largest gap between seen changes of a present reference is 8 `mon_clk` cycles (at 400 MHz), so 13 quiet cycles still leave margin against a false flag, and the clean-return rule (changes no more than 8 cycles apart) is unchanged.

**Run.** `test_lor_watchdog[stop_high]` and `test_lor_watchdog[stop_low]` in `tests/test_rtl_periph.py` (16 edges at 50 and 140 MHz), and the logic bench cases `reference_stop_800` and `reference_stop_1200` through the model (16 edges).
