# Oscillator bench took four to six times its CPU budget

**What failed.** In the signoff run of .ci/run at commit 556acf7 the oscillator bench took 13.2, 13.3 and 18.2 CPU minutes at tt, ss and ff, against 3 in the architecture's budget (schematic).

**Cause.** Three parts of the bench cost more than its figures need.

- Every code 1023 run lasted 6 ns and 66 cycles. That is enough for three prescaler periods counted from a rising edge, which can come 16 cycles after the settling time.
- Every run carried the buffer with its 0.5 pF, the prescaler and a divider cell on out. They doubled the cost of a step, although behind the level restorer they move the ring's frequency by 2 ppm (band 0, code 1023, tt: 1.71108 GHz with them and 1.71111 GHz without).
- The seeds of each code held the band lines at band 0's levels. At ff the search then failed dynamic gmin stepping at 15 of the 16 bands of each code and took about 4200 Newton iterations a band, against about 130 with the band lines left unseeded.

**Fix.** The prescaler is counted over every whole period after 6 ns, rise to rise and fall to fall, and at least one is needed. One period covers every state of the four toggle stages, and a period between falling edges can begin 8 cycles after the settling time instead of 16. A code 1023 run starts from iring's running level, lasts 14 ns and 18 cycles, or 6 ns and 26 cycles where that is longer, at the corner's slowest expected frequency, and its frequency is taken over the last 16 cycles after 14 ns (see the note on the top code's drift). Only the code 1023 runs carry the loads. The band lines are left out of the seeds. The step stays at 50 a cycle, with the corner factors brought down to the measured frequencies (tt 1.0, ff 1.1 of the band plan), because 33 steps a cycle moved band 0 at code 1023 by -0.05% and 25 a cycle by -0.11%.

| Corner | f_low_ghz | f_high_ghz | overlap_pct | prescaler_miscounts | Largest band change | CPU minutes |
|---|---|---|---|---|---|---|
| tt, before | 0.5059 | 1.7119 | 65.7 | 0 | | 13.2 |
| tt, after | 0.5059 | 1.7126 | 65.8 | 0 | +0.041% | 9.37 |
| ss, before | 0.4587 | 1.5811 | 62.9 | 0 | | 13.3 |
| ss, after | 0.4587 | 1.5888 | 63.5 | 0 | +0.50% | 7.75 |
| ff, before | 0.5744 | 1.8676 | 69.0 | 0 | | 18.2 |
| ff, after | 0.5743 | 1.8677 | 69.0 | 0 | -0.024% | 9.70 |

Without the start from iring's running level, the shorter runs read every code 1023 frequency 0.04 to 0.06% lower at tt and ff, and up to 0.86% lower at ss, where the old runs had not settled either. With it, every frequency at tt and ff moved by at most 0.05%, and the code 1023 frequencies at ss rose by 0.29 to 0.50%, towards the level that a 150 ns run reaches. Every code 0 frequency moved by at most 0.03% at every corner. The bench is still above its budget. Its floor is one whole prescaler period and a settled frequency at each of 16 band tops with the loads in place, about 29,000 steps at 50 a cycle at tt.

**Run.** Oscillator bench, schematic: CPU minutes before from the signoff run of .ci/run at commit 556acf7, figures before from `signoff sim` of the same bench, after from `signoff sim` of the changed bench on a machine shared with other runs, whose load average stood at 6 to 10 on 8 cores and inflates every CPU figure after. Step and load comparisons from single 27 ns runs of band 0 at code 1023, tt, under signoff's start-up file.
