# Top-code frequencies read high after start-up

**What failed.** With the ring nodes started from an .ic that put n3 near its running mean, band 0 at code 1023 read 1.743 GHz at tt, 0.6% above the settled 1.733 GHz, and the ring ran at 1.92 GHz for the first 3 ns.

**Cause.** The operating point is found with the ring nodes held, so the ring's top node starts where the held ring draws the DAC current, not where the running ring does. The 6 pF on iring then moves it by up to 80 mV with a time constant of about 4 ns, and the first 20 cycles after a 6 ns settle fell inside that tail.

**Fix.** The ring starts again with n3 at 0 V, which puts iring within 80 mV of its running value at code 1023 and 25 mV at code 0, and each frequency is taken over the last 20 cycles of its run, at least 25 ns after start-up for code 1023. The frequency settles within 0.1% in 8 ns at code 0 and 12 ns at code 1023.

**Run.** benches/osc/osc.sh at tt (schematic), and single runs of band 0 and band 15 at codes 0 and 1023 with iring traced over 30 to 40 ns.
