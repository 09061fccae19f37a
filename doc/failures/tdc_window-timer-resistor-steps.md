# Timer resistor held the tdc bench to small time steps

**What failed.** The tdc bench could not take long time steps during the 18 ns hold of each reference cycle. With a 50 ps maximum step, 40 ns of the bench deck ran in 18 s of CPU time. With 100 ps it took 35 s and with 200 ps 80 s, for fewer accepted points, so the hold, which is quiet, cost most of the bench's time.

**Cause.** The over-range timer's resistor was a sky130_fd_pr__res_generic_pd. The kit models it with two parasitic p+ to n-well diodes whose internal nodes (ngspice warns "IKR too small - model effect disabled" on them) fail Newton's iteration at long steps, so ngspice cut every long step and tried again. The same deck with that resistor replaced by an ideal one of equal value ran 40 ns at a 200 ps maximum step in 10 s.

**Fix.** The timer resistor is a sky130_fd_pr__res_generic_po (48.2 ohm per square, 90 squares), a plain kit resistor without diodes. Its temperature coefficient is positive like the diffusion's (0.89e-3 against 1.26e-3 per K). With 110 squares, 40 ns of the deck ran in 8.8 s at a 200 ps maximum step and 8.4 s at 1 ns, and the longest window at ss was 8.84 ns, so the resistor was shortened to 90 squares. The short stimulus then ended the 9 and 15 ns windows at 7.62 ns at ss, 5.98 ns at tt and 4.65 ns at ff, so at ff windows from about 4.6 ns on are flagged as over-range.

**Run.** Bench deck of 40 ns (`benches/tdc/tdc_bench.py --stimulus tiny`, stopped early) at tt with the ring of split stacks, the short stimulus (`--stimulus short`) at ss with 110 squares and at tt, ss and ff with 90 squares and a 100 ps maximum step (schematic, outside signoff).
