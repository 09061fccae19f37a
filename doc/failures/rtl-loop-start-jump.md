# Loop start released far behind the reference edge

**What failed.** In three of the sixteen loop-start cases of the logic bench (1.2 GHz phases 2 and 3, 0.8 GHz phase 2) the loop started three cycles after the divisions, with the divider edge 4.9 to 7.9 ns behind the reference edge. The nearest word change then came 2.05 ns from a load edge.

**Cause.** The bench moved the divider when the divisions became ready, inside the sweep. The release rule takes the first in-range reading after an over-range one to mean that the edge has just passed the reference edge, which holds only while the edge moves one sweep step a cycle. The jump put it straight into the range. Without the bench the same happens when the sweep starts: the modulator's own words before the first held word is counted move the edge by up to two periods.

**Fix.** The bench moves the divider at the start of the sweep, where calibration leaves its phase, so the sweep carries it to the loop start. The sequencer takes a reading only after the held word has been counted for three edges, which covers a sweep that begins in ALIGN after a loss of reference.

**Run.** `benches/logic/logic.sh` on a private copy of the RTL, cases `loop_start_1200_0` to `loop_start_800_7`, working tree, model with its default table.
