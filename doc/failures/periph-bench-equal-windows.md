# Monitor bench waited for ever on two equal readings

**What failed.** The frequency case of the monitor bench never finished.

**Cause.** The bench found the end of a frequency window by a change of the reading. After the source moved below the target, two windows in a row read 4790, so the fourth reading never came.

**Fix.** The bench takes the first reading when `frequency_valid` rises and then one every 3200 cycles, and checks that the reading does not change in between.

**Run.** `test_monitor[frequency]` in `tests/test_rtl_periph.py`.
