# Bias core noise reaching the DAC through vbc

**What failed.** A .noise run of bias_gen with dco_dac at code 512 (output held at 1.25 V, tt) gave 57 pA/rtHz of output current noise at 1 MHz and 123 nA rms from 100 kHz to 25 MHz, 60 ppm of the 2.04 mA. Roughly half of the noise power came from the core nfets (xmn1, xmn2), the core resistor and the vbc sink (xmn4), although vbp is filtered.

**Cause.** vbc had no filter. Noise on the cascode gates moves the drains of the unit sources, and with 3,000 units in parallel that reaches the output.

**Fix.** A 200 kohm kit resistor now sits between the vbc stack and the vbc output, which with the cascode gates and the 1.8 pF capacitor makes a filter near 25 kHz. The boost still drives the vbc output directly during start-up. The noise at 1 MHz fell to 17 pA/rtHz, the thermal floor of the unit sources, and the 100 kHz to 25 MHz total to 77 nA rms (38 ppm). These figures are small-signal estimates from .noise at the operating point, not a jitter figure.

**Run.** .noise of bias_gen and dco_dac at tt and ss (schematic, block runs outside signoff), then benches/bias/bias.sp and benches/dac/dac_glitch.sp again at tt, ss and ff.
