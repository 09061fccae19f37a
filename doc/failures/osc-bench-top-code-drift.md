# Top-code frequencies read low while the ring's bias settles

**What failed.** At code 1023 the ring's frequency was still rising at the end of every run of the oscillator bench, and how far it had risen depended on the run's length. A 300 ns run of band 0 at tt read 1.7136 GHz over its last 16 cycles, while the bench's 46.5 ns run of the same band read 1.7119 GHz. At ss the bench's band 0 run (54 ns) read 1.5811 GHz, and a run of 27 ns read 1.5675 GHz.

**Cause.** Two tails add up.

- The held-ring operating point leaves iring 0.14 V (tt) to 0.23 V (ss) below its running level at code 1023. iring charges through the 6 pF on the ring's top node within about 10 to 20 ns, and the frequency follows it (-0.6% at 25 ns at ss).
- Once the ring runs, vbc settles to a level a few mV away from its operating point, with a time constant above 100 ns. The frequency creeps up with it by about 0.007% every 5 ns at tt and 0.01% every 5 ns at ss.

At code 0 neither tail stands above the 16-cycle scatter of about 0.05%.

**Fix.** The bench now runs band 0 at code 1023 for 25 ns, takes the mean of iring over its last 10 ns, and starts every code 1023 run with iring there (`.ic`). The first tail is then gone: at ss the frequency over 16 cycles reads within 0.02% of 1.5890 GHz between 16 and 40 ns. The second tail is not mended, and the bench takes the frequency over 16 cycles that begin at least 14 ns after the start. At ss band 0 then reads 0.17% below the frequency at 150 ns (1.5916 GHz), which still rises. The error lowers f_high_ghz and overlap_pct, so it never flatters a row. The tail comes from the bias and the DAC, whose netlists belong to their own blocks.

**Run.** Band 0 at code 1023, schematic, under signoff's start-up file: 300 ns at tt from the held operating point, 150 ns at ss from iring's running level, with iring, vbc, vbp, vbn and the DAC's inner nodes traced, against the bench's runs from `signoff sim` at tt and ss.
