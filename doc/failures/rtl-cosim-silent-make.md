# Library build refused under make -s

**What failed.** `make -s cosim` stopped after a good build of the library, with no message, while `make cosim` passed.

**Cause.** Verilator's own build inherits `MAKEFLAGS`, so under `-s` it prints no compile lines, and the check that the patched shim was compiled found nothing in the log.

**Fix.** `vlnggen` runs with `MAKEFLAGS`, `MFLAGS` and `MAKELEVEL` removed from its environment. Each build also works in its own folder and renames the library into place, so two builds at once both succeed.

**Run.** `make -s cosim` and two `make -s -B cosim` started together, before and after the fix.
