# Split switch stacks cost ring speed and bought no restart accuracy

**What failed.** To keep the inner nodes beside the gating switches under a tenth of the output node's capacitance, each of the three inputs of a stage was given its own supply and ground switch (pmos 2.5 um, nmos 1 um) in a stack whose middle node is an uncontacted diffusion. The inner nodes fell from 7.27 fF (pull-up) and 4.36 fF (pull-down) against 16.98 fF on the output to 1.80 fF and 1.30 fF against 19.31 fF, a ratio of 0.093. The free-running step rose from 24.38 ps to 26.42 ps at tt and from 32.94 ps to 36.12 ps at ss, and the restart error did not improve: 0.017 steps rms against 0.013 for the shared switches in the same deck.

**Cause.** A stage whose transition starts on one skip input pulls its output through that input's own narrow switch instead of a switch shared by all three, so the ring slows, most at ss. The restart error of the shared-switch ring was already small, because the inner nodes that the hold charges to a rail are those of stages whose inputs are fully on, and those stages restart with their outputs near the same rail.

**Fix.** None adopted. The ring keeps its shared switches, and the restart deck (`make tdc-restart`) stays as the cover. Its figure for the shared-switch ring at tt is 0.005 steps rms at a 2 ps maximum step and 0.013 at 10 ps, with 3 to 4 ns holds, and 0.014 with 18 ns holds; at 10 ps it is 0.011 at ss and at ff. The budget is 0.05.

**Run.** Node capacitance deck (`benches/tdc/gro_nodes.py`) at tt, and restart deck (`benches/tdc/gro_restart.py`, 16 windows, 5 ns period, 12 windows at 20 ns) at tt and ss (schematic, outside signoff).
