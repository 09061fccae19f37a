# Held ring nodes leaked through the supply switches at ff and 125 C

**What failed.** At ff, 125 C and 1.71 V every held ring node moved by 296 to 308 mV over a 17 ns hold, so a node frozen near the readout threshold crossed it before the ring restarted. The short tdc stimulus at that crossing could not fit a step at all (code fell as the interval grew).

**Cause.** A held node is isolated only by its two gating switches, each off with Vgs = 0. At ff and 125 C a regular-vt pfet_01v8 at L = 0.15 um leaks 0.14 uA per um of width with 1.71 V across it, while an nfet_01v8 leaks under 0.2 nA per um. The 5 um supply switch of a node whose pending edge is a rise therefore charged 17 to 19 fF at about 0.3 uA. The CI corners missed it, because ff runs at -40 C and ss leaks about twenty times less at 125 C.

**Fix.** The supply switches are pfet_01v8_hvt, which leaks 0.83 nA per um there. A pfet_01v8 at L = 0.18 um (6.2 nA per um) was also tried. Both slowed the ring at ss by 6 to 7% (32.92 to 35.0 and 35.1 ps), so the switches got two fingers with the drain shared on the output, which halves their junction on the node, and the sizes were searched again for speed with both crossing levels of a falling and a rising node at least 0.15 V from the readout buffer's threshold at tt, ss and ff. The ring now has 8 um hvt supply switches, 2.5 um ground switches, 2.8 um pmos and 0.9 um lvt nmos inputs. The largest drift over a hold at ff, 125 C, 1.71 V fell to 6.5 mV, and the free-running step is 32.20 ps at ss (from 32.92), 24.0 ps at tt and 19.0 ps at ff.

**Cost.** The en_b line carries 120 um of pmos gate instead of 75, and en 37.5 um of nmos gate instead of 30. The pull-up inner node holds 0.52 of the output node's capacitance (0.43 before, make tdc-nodes at tt).

**Run.** Off-current and on-current decks of single devices at ff 125 C 1.71 V and at ss; a free-running ring deck of gro with buf_1 loads (step as a thirtieth of the ring period, within 0.1% of the tdc bench's fitted step at tt, ss and ff); a hold deck of gro driven through kit buf_8 and clkinv_8 cells with ten 1.2 to 2.2 ns windows at a 20 ns period, drift from 1 ns after each stop to the next start; the short tdc stimulus at ff 125 C 1.71 V (make tdc-crossing-ff-hot). All schematic, outside signoff.
