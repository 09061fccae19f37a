# Model bench read the reference period before the reference had set it

**What failed.** The first Verilator build of the model bench ran its tone case at 0.8 GHz for ten minutes of CPU and 416 ms of model time without ending, and wrote a 3 GB trace. The loop had locked, but every tone's amplitude stayed at zero, so the wait for the tone's zero crossing never ended.

**Cause.** The testbench read `pll.reference.period_ps` at time zero, in the same time step in which `reference_source` sets it from its plusarg. Icarus happened to run the reference first; Verilator ran the testbench first, read zero, and placed the tone's start at an infinite time.

**Fix.** The period is read after the 200 ns reset wait. The phase-domain divider likewise waits one picosecond for the oscillator's anchor, and a bench sets the divider's count through a task rather than a variable written at time zero (`model-divider-start-count.md`).

**Run.** The tone case `spread_800` with the table of `make modelbench-tt`, in Verilator before and after the fix (0.22 CPU seconds after it), and the model bench in every corner of the signoff run since.
