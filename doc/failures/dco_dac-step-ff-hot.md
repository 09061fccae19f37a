# Carry step bench read no valid charge at ff, 125 C, 1.71 V

**What failed.** At the ff-hot crossing the carry step bench (codes 511 and 512 through kit buffers, bypass released at 0.5 us, step at 1.5 us) printed 124.2 fC for the step back from 512 to 511 and 39.7 fC for the step up. Its output rose by only 0.12 uA from code 511 to code 512, while the dac bench finds an LSB of 0.95 uA and a carry charge of 12.0 fC at the same crossing.

**Cause.** The output was still drifting when the bench stepped. When byp falls, the pfet that joins the vbc boost to vbc (xmcp in bias_gen) turns off, but at ff and 125 C it still leaks 0.13 uA from vbc_boost, which xmcu holds at the supply. That current returns through the 200 kohm vbc filter resistor into the vbc stack, so vbc settles 21.7 mV above vbc_source. It gets there with a time constant of 1.68 us, and 1 us after the release it was still 13.8 mV short. The rising cascode gates took 3.9 uA/us from the output at code 511. Between the bench's two current windows, 200 ns apart, the drift removed 0.83 uA of the 0.95 uA step, and both integrals carried it as charge.

The same filter settles with 2.03 us at tt, where the join leaks almost nothing and vbc moves by 0.03 mV. Over tt, ss, ff and the four crossings the time constant is 1.7 to 2.5 us, which puts about 10 pF on vbc rather than the full gate capacitance of the cascodes. At ss and ss-low-rc, both at 125 C, vbc moves by 0.8 to 1.0 mV. The vbp filter (2 Mohm, about 1 ms) moves the output by less than 0.02 uA/us after the release at ff-hot, which the bench does not resolve.

The 21.7 mV lift is a standing shift of the cascode bias at ff and 125 C, and it lowers the output by 0.5% at code 511. The dac bench solves its operating points with byp low, so its figures already include it.

**Fix.** No circuit changed. The bench now steps 19.5 us after the release, eight time constants of the slowest corner, and its windows and integrals moved with the step. The hold is walked with steps of up to 1 ns. The bench also integrates with gear (trtol=1, reltol=1e-4) in place of trap, because trap's charges moved with the maximum step. With the old step time at tt, trap gave -0.8/-4.2 fC (up/down) at 10 ps, 0.0/-5.1 at 5 ps, -3.4/-10.5 at 30 ps and 158/91 at 1 ns, while gear gave 1.1/-4.4, 1.3/-4.2 and 1.0/-4.5 fC at 10 ps, 100 ps and 1 ns. At the new step time, gear at 100 ps agrees with 1 ns within 0.22 fC at ff-hot and ss-low-rc.

At ff-hot the bench now reads 12.0 fC (-9.1 up, -12.0 down) with a step of 0.94 uA, in line with the dac bench. It takes about half a CPU minute there (0.50 and 0.47 in two runs), against 4.74 for the old bench.

**Run.** A copy of the bench with the codes held at 511, run from 0 to 60 us with v(vbc), vbc_source, v(vbp), vbp_raw and i(vsense) written by wrdata, at tt, ss, ff and the four crossings, and an operating point with byp low at ff-hot for the device currents (schematic, outside signoff). The fixed bench (commit f86c854) ran as `make dac-glitch-cross-ff-hot` and the other crossings, and as `make bias-carry-tt`, `-ss` and `-ff` (schematic). doc/crossings.rst gives all the figures.
