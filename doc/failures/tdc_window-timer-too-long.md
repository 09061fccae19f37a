# Over-range timer let the ring run into the readout

**What failed.** In the short tdc bench at tt the 15 ns window was still running when ref_clk fell, and the readout found a ring node in mid-swing.

**Cause.** The first timer discharged a 0.8 pF cap_mim_m3_1 through a 16 um p+ diffusion resistor and expired about 9.6 ns after the window opened. That is longer than the readout delay even at tt, and the MIM corners (about 11% either way) would have stretched it further at ss.

**Fix.** The cap is now the gate of a 10 by 10 um nfet, whose oxide moves far less over corners, and the resistor is 11.5 um long, which ends the longest window at 7.2 ns at ss. The p+ diffusion resistor stays because its positive temperature coefficient offsets the faster devices at 125 C. The slow corner at -40 C still gives a longer window (7.7 ns), which remains under the 8 ns limit.

**Run.** Short tdc bench (`benches/tdc/tdc_bench.py --stimulus short`) at tt and ss (schematic).
