# Filter testbench hung after a row bit was set in place

**What failed.** The filter's unit bench in Icarus never finished (more than ten minutes on its first case) once the count rows were formed in an `always_comb` block that assigned the whole vector and then set one correction bit.

**Cause.** Icarus treats the bit assignment as a change of the vector the block reads, and the bit toggled at every evaluation, so the block woke itself without end.

**Fix.** The correction bits are ORed into the rows in continuous assignments, so no block writes a vector it reads.

**Run.** `test_filter_step_response` in `tests/test_rtl_units.py`. After the fix the unit benches ran in 24 s.
