# Div bench took five times its CPU budget

**What failed.** In the signoff run of .ci/run at commit 556acf7 the div bench took 9.62, 9.31 and 11.0 CPU minutes at tt, ss and ff, against 2 in the architecture's budget (schematic).

**Cause.** The bench ran 36 words of 20 ns. Each of the five pairs that the design review names under DR-1 was written four times (up, down, up), and the sweep of every modulus from 14 to 26 repeated ten moduli that the pairs already held. The step was held to 30 a period of the 1.35 GHz input, although half of the steps were already set by the truncation error at the edges.

**Fix.** Each pair is written three times, once up and once down, and the sweep keeps only 18, 21 and 25, so the run holds 21 words. The run ends 32 ns after the last word's reference period, because that word reaches p_in 10.7 ns into its period and its division can end 29 ns after the period at 1.35 GHz. The old end cut that division off, which the old sequence hid by closing with a modulus that a pair held. The maximum step is 20 a period. Every modulus from 14 to 26 and both directions of every pair are still counted, and the bench still fails when one is missing.

| Corner | Cycles | Miscounts | Input to div delay | Divider supply | CPU minutes |
|---|---|---|---|---|---|
| tt, before | 46 | 0 | 158 ps | 0.447 mW | 9.62 |
| tt, after | 26 | 0 | 160 ps | 0.446 mW | 6.44 |
| ss, before | 46 | 0 | 216 ps | 0.413 mW | 9.31 |
| ss, after | 26 | 0 | 214 ps | 0.415 mW | 6.55 |
| ff, before | 46 | 0 | 121 ps | 0.492 mW | 11.0 |
| ff, after | 26 | 0 | 121 ps | 0.485 mW | 8.38 |

Every counted cycle matched its word in every run, so each modulus and each change counted the same before and after. At tt the new sequence with 30 steps a period counted the same 26 cycles with a delay of 158 ps, so the coarser step moved the retiming delay by 2 ps. The bench is still above its budget. Its floor is 21 reference periods of a deck of about 520 devices whose edges hold half of the steps below the maximum.

**Run.** Div bench, schematic: CPU minutes before from the signoff run of .ci/run at commit 556acf7, the other figures before from `signoff sim` of the same bench, and every figure after from `signoff sim` of the changed bench on a machine shared with other runs.
