# Unknown-output check failed on known outputs

**What failed.** The reset synchroniser bench reported an unknown output at the end of a run in which both outputs were 1, and the Gray counter bench reported three or four bits changing at an edge where one had changed.

**Cause.** In Icarus 13, `$isunknown` of a concatenation returned 1 for known values, and `$countones` of an expression returned wrong counts. Both were accepted without a warning.

**Fix.** The peripheral benches test for unknown values with a reduction XOR compared against `1'bx`, which is unknown exactly when a bit is, and count set bits in a loop. A small bench of known and unknown concatenations confirmed the reduction before it was used.

**Run.** `test_reset_sync` and `test_mon_counter` in `tests/test_rtl_periph.py`, before and after the change.
