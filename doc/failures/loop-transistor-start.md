# Transistor run did not start in lock

**What failed.** The ten-cycle run on every transistor started with two reference cycles placed without regard to the divider. Both readings were over range, the logic answered each with its full pull-in of four output periods, and the DAC code fell from the settled 607 to 557 before the reference was moved to follow the divider by 0.5 ns. The loop then saw a phase error of about three output periods, far from lock.

**Cause.** The divider runs from power-up, and each of its edges opens a TDC window that only a reference edge closes. A window that times out leaves the over-range flag set until the next window opens, so the first reading after power-up is over range whatever the first reference edge does, and a reference edge placed before the next divider edge only closes the stale window.

**Fix.** The first reference edge is the start sequence's last, while the logic still ignores the TDC. It follows the first divider edge after the digital start edges by 0.5 ns and closes that window. The run predicts the next divider edge from the modulus on the divider's inputs and the oscillator's period, both read at the pause, and the reference train leads it by a lead that the TDC fit finds for the loop's target. The train's first reading is the logic's base, and the readings before the 400 ps step must lie within a quarter of an output period.

**Run.** Transistor run of the loop bench at tt, schematic, outside signoff.
