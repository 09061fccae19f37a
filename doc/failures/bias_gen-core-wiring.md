# Beta multiplier core never ran

**What failed.** The first operating point of bias_gen gave 0 V across the core resistor and a DAC output of 0.9 mA instead of 1.6 mA at code 0.

**Cause.** The drain of the K = 4 nfet (xmn2) was tied to a net that nothing else used, not to the diode-connected pfet of the mirror, so the core had no loop and only the start-up device drew current.

**Fix.** xmn2 drains into pcore, the gate node of the pfet mirror.

**Run.** DC operating point at tt, schematic, block run outside signoff.
