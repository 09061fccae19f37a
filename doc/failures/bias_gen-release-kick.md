# Releasing byp kicked vbn and vbc

**What failed.** When byp fell, the DAC current at code 0 dropped by 8 to 10% and took about 1 us to recover at ss. vbn fell by 80 mV and vbc rose by up to 120 mV.

**Cause.** The boost copies were first switched at their drains. Cutting the drain of a saturated device changes its gate charge, and the gates of the boost sinks hung on vbn and those of the boost cascodes on vbc, which are driven by 10 to 20 uA only. When the boost sinks let go together with the bypass, the step on vbp_raw also leaked into vbp before the bypass had opened.

**Fix.** The boost copies now have their own gate nodes (vbn_boost, raw_boost, vbc_boost), joined to vbn, vbp_raw and vbc through switches and pulled off when released, so only small switch charges reach the shared nodes. The release is delayed by a few ns (a long-channel inverter) so that the bypass opens first. At ss the DAC current now moves by less than 0.1% at the release.

**Run.** benches/bias/bias.sp at ss, tt and ff (schematic, block runs outside signoff), DAC current, vbp, vbp_raw, vbc and vbn traced from 1.5 to 20 us.
