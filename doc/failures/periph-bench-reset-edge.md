# Reset at time zero left the synchroniser unknown

**What failed.** The monitor bench held `rst_n` low from the start with `ref_clk` still, and every output read unknown after the reset and for the first cycles after release.

**Cause.** A variable initialised to 0 in its declaration takes that value before any process waits on it, so `negedge rst_n` never fired and the two flops of `reset_sync` were never cleared.

**Fix.** Every peripheral bench starts with `rst_n` high and lowers it 1 ns later, so the asynchronous clear sees an edge as it would after power-up. The reset-with-clock-held checks then pass in every bench.

**Run.** `test_monitor[reset]` in `tests/test_rtl_periph.py`.
