# Charge error at the major carry

**What failed.** A step of the code from 511 to 512 and back, through kit buffers, lost 0.20 to 0.22 pC of output charge at each step against an ideal one-LSB step (tt). At 2 mA into the ring that is a phase step of about 100 ps, and because the loss is the same in both directions it acts as a code-dependent current error of tens of LSB when the code dithers across a carry.

**Cause.** Each unit's switch node sits at the voltage of whichever side it feeds. The dump was held by a diode-connected nfet, 0.2 to 0.45 V below the ring's top node, so every unit moving from dump to output first drew about 4 fF times that difference from the output. Moving the switches below the cascodes was tried and made it worse (1.1 pC), because an idle cascode lets its switch node sink by 0.45 V.

**Fix.** The dump node is now held at the output voltage by a small amplifier. An nfet with a resistor level shift (bypassed by 1 pF) sinks the dump current as a low-impedance diode, and the amplifier sets the current through the resistor, with its dominant pole near 7 MHz. A 50 uA bleed keeps the loop alive at code 1023. The drivers turn each switch on faster than they turn its partner off. The dump now follows the output within 1 to 3 mV from 1.0 to 1.25 V and within 14 mV at 1.4 V, and the error per step fell to 31 to 61 fC over tt, ss and ff.

**Run.** Carry step bench (codes 511 and 512 through sky130_fd_sc_hd__buf_2 cells, nfet stand-in for the ring top) at tt, ss and ff, schematic, block runs outside signoff. The DC currents, compliance and mismatch DNL were run again after the change.
