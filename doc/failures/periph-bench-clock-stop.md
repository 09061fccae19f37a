# Reference stopped at the wrong level in the watchdog bench

**What failed.** The watchdog bench's case with the reference stopped high passed, but the reference had in fact stopped low. The register bench showed the same clock model leaving `ref_clk` low when its status case stopped it high.

**Cause.** The clock generator waited half a period and then toggled. Disabling it just after an edge left one toggle already scheduled, so the clock took one more edge after it was stopped.

**Fix.** The generators in both benches test the enable again after each half period, so a clock stops at the level it had when it was disabled. Both stop cases were rerun with the intended levels and passed, with `lor` 19 `mon_clk` edges after the last toggle as before.

**Run.** `test_lor_watchdog[stop_high]`, `test_lor_watchdog[stop_low]` and `test_regs[status]` in `tests/test_rtl_periph.py`.
