# Oscillator decks found no operating point

**What failed.** The loop bench's oscillator deck at band 3, code 128 ran dynamic and true gmin stepping and source stepping without success, then spent over eight minutes in the transient operating point. Removing blocks one at a time gave no consistent culprit.

**Cause.** The open bank plates behind the off NMOS switches and the dynamic nodes of the TSPC divider and prescaler have no DC path, so the Jacobian is near singular wherever the ring's initial conditions leave them.

**Fix.** Every loop-bench deck sets `rshunt=1e10`. At 1.8 V the shunt carries 180 pA, which moves a held TDC node by under 1 mV over a 20 ns hold. The operating point then converged at once at the same band and code.

**Run.** Oscillator fit of the loop bench at tt, schematic, outside signoff.
