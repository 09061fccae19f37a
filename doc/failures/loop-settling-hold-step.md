# Settling run with long steps in the hold

**What failed.** A settling run at tt with a 300 ps maximum step, tried to shorten the run, took 37% fewer time points but read the TDC several steps off: the ring's phase advanced 58 and 60 counts in the first windows against 53 and 52 in the same run at a 5 ps maximum step, the first reference edge at the receiver's output moved by 75 ps, and the loop settled 135 ps away from the 100 ps run.

**Cause.** With long steps the receiver's switching on the 0.625 ns reference ramp and the ring's start and stop are placed from too few points. The 100 ps run read within one or two counts of the 5 ps run.

**Fix.** None kept. The settling run stays at a 100 ps maximum step. A 10 GHz pacer across the windows with 1 ns steps elsewhere matched the 5 ps run count for count, but took 2.4 times the points of the 100 ps run, so it was not adopted either.

**Run.** Eight-cycle settling decks at tt (5 ps, 100 ps, 300 ps, and pacers at 10 and 5 GHz with 1 ns and 500 ps steps), deck of the signoff run at commit 556acf7, schematic TDC and receiver, outside signoff.
