# Div bench spent its first minutes on a failed operating point

**What failed.** Before its transient, the div bench ran dynamic gmin stepping, true gmin stepping and source stepping, all of which failed, and then the transient operating point. The deck cut to a 0.2 ns transient took 107 s of CPU at tt, against 2.8 s for the same deck started without the search.

**Cause.** The TSPC cells of the divider, the latch of the clock gate and the word flops hold nodes whose DC level only their own history sets, so the search meets a near-singular matrix. Choosing KLU in the netlist instead of the control section made no difference.

**Fix.** The transient starts from power-up (`uic`), with every node at ground and the sources on at time zero. The three warm-up words of 16 already exist to clear the power-up state of the idle fourth cell, so the counted cycles start from the same conditions as before. The divider's phase does change. The first counted division now starts at 71.1 ns instead of 74.8 ns. At tt the bench still counted 46 cycles with no miscount, covered every modulus and every change, and read an input-to-div delay of 155 ps and 0.446 mW of divider supply, as before. A shunt of 10 GΩ on every node (`rshunt`, as in the loop bench) also let the search converge, but it moved the phase as well and adds a load that the divider does not have.

**Run.** Div bench at tt, schematic, under signoff's start-up file, before the change (`signoff sim`) and after it (outside signoff, same circuits), with the 0.2 ns decks timed alone.
