# Loop peaking through the gain update

**What failed.** The model bench reads 3.38 to 3.56 dB of closed-loop peaking at 1.2 GHz with spread off at tt (integer_1200, four starts), 2.79 dB at ss and 2.74 dB at ff, against 2 dB. With spread on it reads up to 2.17 dB. The loop filter and its K2 normalisation give 1.47 dB in the linear calculation of the loop as built, and 1.71 dB at a loop-gain error of -20%.

**Cause.** The cancellation gain's sign-data update, g += 2^-6 sign(e_q) G phi, closes a second loop through phi. A change dg of the gain moves phi by -(c0 + e_q) dg/g, with a TDC target c0 of 2.28 output periods at 1.2 GHz, and the update integrates phi with the mean of sign(e_q). At integer N the excitation sequence gives e_q = o + 1, o, o - 1, o, where the modulator's offset o lies between -1 and 0 (it drifts with the dither over about 0.67 s), so sign(e_q) averages -1/2 on every row. The update then integrates phi itself, and the phase loop sees a detector that lags by 29 degrees at 250 kHz and 56 degrees at 125 kHz (linear calculation at the tt step), which takes phase margin where the closed loop peaks. In the tone windows of the tt run, sign(e_q) averaged -0.500 and g swung by 9.0% peak to peak at 125 kHz and by 4.7% at 250 kHz, against 0.6 to 1.6% with spread on. With spread on the same happens near the top of the triangle, where the modulator's words stay at N for tens of cycles. There sign(e_q) ran at -0.92 for 25 cycles and g fell by 5.2% (a phase step of about 0.12 period), which sets the 187.5 kHz tone, the highest of spread_1200_start3 at tt.

Nothing else accounts for the figure. At tt the table's local slope at the operating code (band 3, code 561) equals its chord between codes 128 and 896 to 0.02%, and the cancellation gain stays within 0.6% of the true one. The bench's tone fit reads a linear loop run through its own schedule as 0.959 MHz and 1.463 dB, against 0.960 MHz and 1.466 dB from the response itself (`tests/test_loop_linear.py`). With g held once settled, integer_1200 reads 1.13 to 1.51 dB, so the DAC's step without the modulator's dither does not raise the figure.

| Run | Corner | integer_1200 | spread_1200 | spread_800 |
|---|---|---|---|---|
| Linear calculation with the gain update | tt (24.9 ps) | 3.63 dB | | |
| Linear calculation with the gain update | ss (32.76 ps) | 2.81 dB | | |
| Linear calculation with the gain update | ff (22.14 ps) | 3.36 dB | | |
| Model bench | tt | 3.56 dB | 2.16 dB | 1.67 dB |
| Model bench | ss | 2.79 dB | 2.17 dB | 1.96 dB |
| Model bench | ff | 2.74 dB | 2.01 dB | 1.64 dB |
| Tone runs, g held once settled | tt | 1.51 dB | 1.65 dB | 1.35 dB |
| Tone runs, g held once settled | ss | 1.44 dB | 1.73 dB | 1.40 dB |
| Tone runs, g held once settled | ff | 1.13 dB | 1.72 dB | 1.38 dB |
| Tone runs, update on first differences | tt | 1.28 dB | 1.58 dB | 1.36 dB |
| Tone runs, update on first differences | ss | 1.49 dB | 1.64 dB | 1.64 dB |
| Tone runs, update on first differences | ff | 1.10 dB | 1.76 dB | 1.33 dB |

The path is strongest where g lies just above a power of two, since the step follows G/g, and the linear calculation reads 0.6 dB more than the model at ff.

**Fix.** The loop filter cannot remove the path. A sweep of the linear calculation over a from 0 to 23/64, Kf from 24 to 128 and K2 numerators from 50000 to 130000 found 33 settings that hold 0.75 to 1.25 MHz over -20% to +25% of loop gain, and with the path at the largest update step (G/g near 1) the best of them peaks by 3.99 dB.

`qnc_lms` now correlates first differences, g += 2^-6 sign(e_q(k) - e_q(k-1)) G (phi(k) - phi(k-1)), taken only when both rows have a valid code, no over-range flag and |phi| under one period. The difference of e_q is the modulator's word less N, whose sign averages zero at integer N, and the difference of phi carries no low-frequency phase. In the linear calculation the path then vanishes at integer N, and at the three fitted TDC steps the loop gives the filter's own 0.960 MHz and 1.47 dB at the nominal gain (1.71 dB at -20%).

With the gain preset of 667/N the change cost lock time with a 45 ps TDC step (the failure note on gain settling with a 45 ps TDC step). With the gain preset from the step measured during the loop start, the model bench reads the figures below.

| Corner | integer_1200 | spread_1200 | spread_800 | Lock time, slowest of 128 | With a 45 ps step |
|---|---|---|---|---|---|
| tt | 1.44 dB | 1.65 dB | 1.37 dB | 23.45 us | |
| ss | 1.49 dB | 1.61 dB | 1.48 dB | 23.81 us | 24.19 us |
| ff | 1.15 dB | 1.69 dB | 1.36 dB | 23.29 us | |

The -3 dB points lie between 0.911 and 1.033 MHz. The update takes each row a cycle after the reading, so that its tests stay off the reading's path. An update on phi less its running mean over about 8 cycles, tried with the same gain preset, read 1.63, 1.57 and 2.13 dB at tt, ss and ff (spread_1200 at ff over the limit), so it was not kept.

**Run.** Before the change: `signoff sim signoff/devspread.toml model --corner tt` (and ss, ff), working tree, model fitted on schematic block runs. `python3 benches/model/loop_linear.py --tdc-ps 24.9` (and 32.76, 22.14), working tree, linear calculation, and the sweep with its functions outside the tree. The tone-run rows rerun each tone run's own command line from those benches on a Verilator build of the working tree with `qnc_lms` changed, outside signoff, and are measured with the bench's own tone fit. After the change: `make model-binary`, then `signoff sim signoff/devspread.toml model --corner tt` (and ss, ff) on the tree of the commit that made it, with the step gauge and the preset from the measured step, model fitted on schematic block runs. The running-mean figures come from the same bench on the tree of commit 48d21d3.
