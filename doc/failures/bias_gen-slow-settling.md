# vbp too slow to settle within the bias wait

**What failed.** With the 100 uA reference alone, the DAC output at code 0 took 1.67 us after a 10 ns supply ramp to reach 5% of its final value, and it was still several percent short 2 us after the ramp. The bypass switch also dropped up to 0.3 V between vbp_raw and vbp while the DAC gates charged.

**Cause.** vbp carries the gates of 3,200 DAC unit sources, about 0.5 nF with the filter capacitor. With the bypass closed it is slewed by the reference current alone, about 0.2 V/us, and the filter then holds any error for about 1 ms (2 Mohm against 0.5 nF).

**Fix.** A copy of the reference seven times larger (sink, unit sources and cascodes, and the same for the vbc stack) is joined to vbp_raw and vbc while byp is high, and the bypass switch is widened. Because the copy has the same ratios, vbp does not move when it is cut off. With the final 5.4/7.2 um unit source the DAC current reaches 5% of its final value 0.71 to 0.73 us after the supply. At the end of a 2 us bias wait it is still 1.1% below its DC value at ss, and the filter then removes that error with its 1 ms time constant. A larger boost does not help much, because the boost copy loads vbp with its own gates.

**Run.** benches/bias/bias.sp at tt, ss and ff (schematic, block runs outside signoff), with the DAC current traced through the release of byp and compared with the DC operating point. A boost of eleven was tried with a 6/8 um source and left 2.3% at the release.
