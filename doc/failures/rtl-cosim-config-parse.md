# Configuration lines rejected under Verilator

**What failed.** Every valid `cosim_config.txt` line (for example `n 24.25`) ended the run with "cannot read line", under Verilator only.

**Cause.** The wrapper scanned each line with `"%s %f %s"` and required a count of 2. Icarus returns the number of items converted when the line runs out, and Verilator returns -1.

**Fix.** The line is scanned for exactly two fields (`"%s %f"` must give 2) and, separately, rejected when a third field is present.

**Run.** A Verilator testbench around `devspread_cosim` with the test configuration. `tests/test_rtl_cosim.py` now covers good lines, an unknown key, a missing key, a garbled value, an extra field and an out-of-range value.
