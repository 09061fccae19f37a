# Oscillator decks found no operating point

**What failed.** The loop bench's oscillator and transistor decks ran dynamic and true gmin stepping and source stepping without success, then spent many minutes in the transient operating point. At first this happened at band 3, code 128; after the final ring and bank it happened at every band searched. Removing blocks one at a time gave no consistent culprit, and a plain `op` without initial conditions also failed in the sign-off netlist.

**Cause.** The ring's initial conditions (outer nodes at ground, middle node at 0.7 vdd) held the middle stage near its threshold, and the open bank plates and dynamic TSPC nodes have no DC path, so the search met a near-singular Jacobian.

**Fix.** Every loop-bench deck sets `rshunt=1e10` (180 pA at 1.8 V, under 1 mV of drift on a held TDC node over 20 ns) and starts the ring with its middle node at vdd. The search then converged at bands 0, 5, 10 and 15 at mid-code, at codes 128, 512 and 896 of band 3, and for the whole transistor deck.

**Run.** Oscillator fit and transistor alignment decks of the loop bench at tt, schematic, outside signoff.
