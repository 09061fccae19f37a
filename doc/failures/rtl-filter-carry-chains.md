# Reading-to-DAC path through a row of carry chains

**What failed.** With the flow's mapping, the worst setup path at commit 87dbfb2 ran from the TDC count register through the loop filter's sums to `dac_code`, 26.1 ns against 19.6 ns at ss (-7.05 ns unsized, -6.44 ns after repair).

**Cause.** Each product of a code part ended in its own carry-propagate adder, and the sums of those products with the settled term, the integral and the feed were further adders in series, followed by the clamp. The fine step also waited for a subtraction and a sign selection after the ring decode.

**Fix.** Each of K2 y, the integral and the output is one carry-save tree with a single carry-propagate adder, narrowed to the width its value needs. The decayed state, the target term and the count step's rows are compressed while the ring is decoded, and the fine step's rows, the wrap and the feed enter last. The decoder forms the fine step and the wrap flag for every candidate stage from registers and only selects them. The phase error in `qnc_lms` is built the same way.

**Run.** `make logic-timing` at commit 87dbfb2 (run r0s of the loop logic timing document) and at commit 8f84bf7 (run r4), synthesised netlist without placement. At 8f84bf7 the reading reaches `dac_code` with -1.58 ns unsized and -1.35 ns after repair, and the worst path no longer starts at the reading.
