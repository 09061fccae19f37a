# Carry step bench reads no valid charge at ff, 125 C, 1.71 V

**What failed.** At the ff-hot crossing the carry step bench (codes 511 and 512 through kit buffers) printed 124.2 fC for the step back from 512 to 511 and 39.7 fC for the step up, against 4.3 fC at the ss-cold crossing. Its output rose by only 0.12 uA from code 511 to code 512, while the dac bench finds an LSB of 0.95 uA at the same crossing, and its own carry charge there is 12.0 fC.

**Cause.** Not established. The two currents that the bench compares are taken 50 ns before the step and 150 to 200 ns after it, so a step that has not settled within 150 ns, or a drift of the output over that time, goes straight into both charges. The bench traces no waveform, so the run cannot tell which.

**Fix.** None yet. The crossings table records the run as failed, with no valid figure. Tracing the output through both steps would tell an unsettled step from a drift.

**Run.** `make dac-glitch-cross-ff-hot` (benches/dac/dac_glitch.sp, schematic), with `make dac-cross-ff-hot` for the LSB and the carry charge of the dac bench.
