# Loop start waited for a sign change that never came

**What failed.** The first form of the loop start held the word N rounded plus one after a search and released it when the TDC sign changed inside the range. At 1.2 GHz (logic bench case `search_1200`) the loop started 154 cycles after the divisions were ready, from the 128-cycle limit, and lock came at 27.12 us against 24.30 us without the sweep.

**Cause.** While the divider edge sweeps later, every reference edge opens a window that the next divider edge closes, because a reference edge that comes while a window is still open is ignored. The TDC therefore reads the reference first throughout the sweep, over range while the divider edge is more than the over-range time behind, and in range again just after it has passed the reference edge. Its sign never changes.

**Fix.** The word is released on the first reading that is in range with the reference first after a reading that was over range or had the divider first. The divider edge then lies one to three sweep steps behind the reference edge.

**Run.** `benches/logic/logic.sh` on a private copy of the RTL, case `search_1200`, working tree, model with its default table.
