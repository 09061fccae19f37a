# Counter counted several times during one hold

**What failed.** In a run of 64 windows of random length at tt, one reading jumped by 120 steps (four counter periods) and the next by 30, although the ring had moved only about 50 steps each time.

**Cause.** The ring stopped with s0's node at 0.804 V, the threshold of the kit buf_1 that reads it. The buffer's Miller capacitance then held the floating node at that threshold, and the buffered s0 drifted down to about 0.9 V and stayed there for the rest of the hold. With its clock at mid-rail, the first TSPC stage toggled five times, and the ripple carried into bits 1 and 2.

**Fix.** tdc_counter now takes clk through a Schmitt stage (0.72 and 1.16 V at tt) and a restoring inverter, so a clock stuck at mid-rail gives at most one clean edge. A rising s0 that stops between the logic's threshold and 1.16 V can still be read as risen before the counter has counted. The reading is then 30 steps low and the next one 30 steps high, so the error does not build up.

**Run.** Window deck with 64 intervals drawn from 1.6 to 2.6 ns (seed 5) through the whole TDC at tt (schematic, outside signoff), repeated with the Schmitt stage at tt and ss.
