# Lock asserted before the cancellation gain settles

**What failed.** In the logic bench case integer_24_low (1.2 GHz, spread off, gain preset 30% low) lock was asserted 5.7 us after reset release while the cancelled error stayed beyond half a period, and the case failed. The design review (RV-9) gives the same fault at ff and ss, where the preset is 0.86 and 1.20 of the true gain, and a loop at a DAC rail that flags lock about every 120 us.

**Cause.** Lock needed only the 16-cycle mean of phi inside the window. The integrator drives that mean to zero for any gain, so lock came while g was still far off, and a slow slip at a rail also looked settled.

**Fix.** Lock is set only when the gain is settled (a window of 64 updates moves it by less than g/256, or g/64 during the larger first steps) and the DAC code is off both rails. The first 256 updates take a four times larger step so that the lock time holds.

**Run.** `benches/logic/logic.sh`, case integer_24_low: lock at 8.4 us after release with g within 0.2% of its true value, and the case passes. `tests/test_rtl_units.py` checks the settled flag, the larger first step and both lock conditions.
