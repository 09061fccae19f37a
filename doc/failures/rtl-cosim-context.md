# d_cosim crash at the first file access

**What failed.** ngspice aborted with `free(): double free detected` right after the initial transient solution, before the wrapper wrote a line of `cosim_log.csv`. A one-flop module built the same way ran, and the same module with one `$fopen` crashed.

**Cause.** The stock `verilator_shim.cpp` of ngspice 45 holds the `VerilatedContext` in a `std::unique_ptr` local to `Cosim_setup`, so the context is freed when setup returns while the model keeps a pointer to it. Verilator's file handles live in that context.

**Fix.** `make cosim` copies the shim into `build/cosim/src` with the context allocated for the life of the process, and runs `vlnggen` in that folder, where it is found before the installed copy. The build stops if either substitution does not match or if the log does not show the copy being compiled.

**Run.** `tests/cases/rtl_cosim_deck.spice` under ngspice 45 with the library built from the stock shim (rc 134). With the fix, `tests/test_rtl_cosim.py` passes.
