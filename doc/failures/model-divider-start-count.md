# Phase-domain divider ignored the bench's start count

**What failed.** After the divider model moved to the phase domain, the 16 acquisition cases of the logic bench, which start the first division at 16 different counts, all locked at the same 6.640 us after the reset release (before the change they spread from 4.64 to 7.68 us).

**Cause.** The divider read the count that a bench may preset (`periods`) in the same picosecond in which the logic bench wrote it, one picosecond into the run. Icarus ran the divider first, so every case started from a count of zero.

**Fix.** The divider now starts from the first edge at time zero by its own declarations, and a bench sets the count of the division under way through the task `count_periods`, which reschedules the division's end from the oscillator's last edge. The edge model's meaning is kept: a count set just after the edge at time zero ends the division at edge 25 less the count.

**Run.** `LOGIC_CASES="acquisition_0 ... acquisition_15" bash benches/logic/logic.sh` (model): lock at 4.62 to 7.20 us after the fix; `tests/test_model_blocks.py::test_division_started_at_a_count` (counts 0, 7 and 21, and 24 refused).
