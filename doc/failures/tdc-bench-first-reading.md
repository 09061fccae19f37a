# First reading started with nine travelling edges

**What failed.** In the short tdc bench at ss, -40 C and 1.71 V, the first reading, 2 ns after the operating point, held nine travelling edges and did not decode, while every later reading did.

**Cause.** The bench began from the operating point with the window closed. A held ring has every stage switch off, so nothing ties a stage's output to the stages before it, and the operating point left the nodes wherever the gmin steps placed them. That state is not one the running ring passes through, and the first window had too little time to settle it to a single edge.

**Fix.** The bench sets initial conditions on the ring nodes xtdc.r0 to xtdc.r14, the state just after r0 rises with stage 1 next to flip, which holds one travelling edge, at every corner. The short stimulus at ss, -40 C and 1.71 V then decoded all 19 readings, the first included, and so did tt, ss, ff and ff at 125 C and 1.71 V.

**Run.** Short tdc bench (`benches/tdc/tdc_bench.py --stimulus short`) at ss, -40 C and 1.71 V, and at tt, ss, ff and ff, 125 C and 1.71 V (schematic, outside signoff).
