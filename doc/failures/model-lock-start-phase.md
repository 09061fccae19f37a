# Lock time over the phase at loop start

**What failed.** With the reference delayed by 0 to 18.75 ns in 16 steps as well as the oscillator started at four phases, the slowest of 128 lock runs took 29.27 us at tt, 28.18 us at ss and 28.69 us at ff, against 27.94 us at tt over the oscillator's start phase alone. The specification allows 30 us, and the design aims at 25 us.

**Cause.** After the band search and the gain counts the divider edge can lie anywhere within a reference period of the reference edge when the loop starts. The sweep put it between -9.95 and +9.86 ns at tt, and the slowest run at tt started with the edge 9.27 ns early. The oscillator's start phase moves that edge by under 1 ns, so the former cases never reached the slow starts.

**Fix.** The bench sweeps the reference's delay over its whole period at each oscillator start phase and prints the phase at loop start of every run. The logic now sweeps the divider edge to the reference edge with a held word before the loop starts (the loop start in the RTL document). With it the slowest of the 128 runs took 27.38 us at tt, 28.04 us at ss and 27.73 us at ff, at ss and ff the first reading that the loop acted on had the divider edge 2.3 to 4.9 ns behind the reference edge in every run, and the figures stayed above the design's aim of 25 us. With the gain preset from the TDC step measured during the sweep and the gain's update on first differences, the slowest runs took 23.45, 23.81 and 23.29 us at tt, ss and ff (the same bench on the tree of commit 4cc2234).

**Run.** The model part of `benches/model/model.py` on the logic of commit be1f5dd, outside signoff, with the tables and TDC fits of `signoff sim signoff/devspread.toml model --corner tt` (and `ss`, `ff`), working tree, model fitted on schematic block runs; 128 lock runs in 20 to 22 CPU seconds a corner. The figures with the loop start come from `signoff sim signoff/devspread.toml model --corner tt` (and `ss`, `ff`) on the logic of commit d0cb2e7 with the bench of the commit that added this note, model fitted on schematic block runs.
