# DAC compliance short of the ring's top node at ss

**What failed.** With dco_ring loading the DAC at ss, code 1023 and band 0, the ring's top node sat at 1.34 to 1.36 V, above the 0.9 to 1.2 V of the plan. The first cut of the DAC lost 1% of its current at 1.32 V at ss, so it would have delivered a few percent less than its DC figure at the top codes.

**Cause.** The first unit source (2.4/7.2 um) had a saturation voltage of 0.28 V at ss, and the 1/0.5 um cascode needed about 0.1 V more, so the stack ran out of headroom near vdd - 0.4 V.

**Fix.** The unit source now has W/L = 0.75 (0.19 V saturation voltage at ss) and the unit cascode is 3/0.5 um. The source was first made 4.8/6.4 um and later 5.4/7.2 um, so that its area outgrew its higher gm/I and the DNL kept its margin at ff. The 1% point moved to 1.42 V at ss. Over 0.6 V to vdd - 0.55 V the current holds within 0.025% at ss.

**Run.** DC sweep of the DAC output at each corner (schematic), and bias_gen, dco_dac, dco_ring, dco_bank and clk_buffer together at ss with byp released after 1 us. With the final 5.4/7.2 um source the DAC delivered 2.496 mA at code 1023 into a ring top at 1.36 V, against 2.506 mA in DC at 1.0 V.
