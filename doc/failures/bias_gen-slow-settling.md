# vbp too slow to settle within the bias wait

**What failed.** With the 100 uA reference alone, the DAC output at code 0 took 1.67 us after a 10 ns supply ramp to reach 5% of its final value, and it was still several percent short 2 us after the ramp. The bypass switch also dropped up to 0.3 V between vbp_raw and vbp while the DAC gates charged.

**Cause.** vbp carries the gates of 3,200 DAC unit sources, about 0.5 nF with the filter capacitor. With the bypass closed it is slewed by the reference current alone, about 0.2 V/us, and the filter then holds any error for about 1 ms (2 Mohm against 0.5 nF).

**Fix.** A copy of the reference seven times larger (sink, unit sources and cascodes, and the same for the vbc stack) is joined to vbp_raw and vbc while byp is high, and the bypass switch is widened. Because the copy has the same ratios, vbp does not move when it is cut off. The DAC current now reaches 5% of its final value 0.58 to 0.61 us after the supply and is within 0.1% of its final value 2 us after the ramp at ss.

**Run.** benches/bias.sp at tt, ss and ff (schematic, block runs outside signoff), with the DAC current traced through the release of byp.
