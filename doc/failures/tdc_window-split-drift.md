# Enable drivers drifted apart on the high-vt switch loads

**What failed.** The ring's supply switches became 120 um of high-vt pmos gate, so en_b switched about 100 fF against about 55 fF on en, and the high-vt threshold sits further from its rail than the nmos threshold (1.07 V against 0.83 V at ss, -40 C and 1.71 V). With the drivers as they were, a deck of tdc_window and the ring read a start skew of 6.7 ps and a stop skew of -3.3 ps at tt and 14.7 and -18.7 ps at ss and -40 C (en_b after en at the switch thresholds), so the nmos switches conducted 10 ps longer than the pmos switches in every window at tt and 33 ps longer at ss and -40 C. Two resizings of the same two-stage drivers made this worse. Drivers and split scaled up for the new loads (en 36/12 um, en_b 66/22 um, split inverter 24/8 um, pass gate 5/10 um) gave 31 ps at tt and 60 ps at ss and -40 C. A window gate of twice the width with a cross-coupled pair of 8 and 4 um still gave 16 ps at tt and 30 ps at ss and -40 C.

**Cause.** The pass gate follows run_b's edge as it comes, while the inverter beside it waits for run_b to cross its threshold, and a heavier split stage slowed run_b and widened that gap. At ss and -40 C, run rose 29 ps after pass fell and fell 10 ps before pass rose. Each stage after the split carries opposite edges on the two lines, so a slow pmos widens the pulse on one line and narrows it on the other, and with one stage after the split nothing cancels it.

**Fix.** The split drives small first stages only, and each line has three inverters from its split node (fanouts of about 3, 3 and 1), so each edge of either line passes two pmos and two nmos edges, counting the split. en_b's chain is en's scaled to its load, with its first stage at 1.5 times en's and its driver pmos trimmed from 69 to 56 um to center the start skew. In the short tdc bench, the windows inside the range then read these skews (mean over the windows, en_b after en at the switch thresholds):

| Corner | Start skew before, ps | After, ps | Stop skew before, ps | After, ps | On-time difference before, ps | After, ps |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 27 C, 1.8 V | 6.78 | -1.23 | -2.69 | 2.09 | 9.46 | -3.32 |
| ss, 125 C, 1.71 V | not run | -2.41 | not run | -2.10 | not run | -0.31 |
| ff, -40 C, 1.89 V | not run | 4.57 | not run | 0.25 | not run | 4.32 |
| ss, -40 C, 1.71 V | 14.77 | -0.72 | -16.80 | 0.16 | 31.57 | -0.88 |
| ff, 125 C, 1.71 V | not run | -2.52 | not run | 6.44 | not run | -8.96 |

At ff and 125 C the high-vt threshold (0.60 V) falls below the nmos one (0.66 V), so the pmos switches turn on early and off late, and no sizing that serves the other corners removes it. The largest skew inside the range, 4.8 ps at ff, still misses 2 ps, and the ramp at ss read enable_skew_ps = 2.73 with an on-time difference of -0.17 ps on average and -0.93 ps at worst. In the deck the edges of both lines take 16 to 32 ps from 20 to 80%, against 22 to 50 ps before. Stops by the timer come through the slower edge of alive and read up to 13.8 ps at ss and -40 C, which does not matter, since the logic takes an over-range reading as a new base.

**Run.** A deck of tdc_window and gro alone with the threshold probes of the tdc bench, five windows of 1.3 to 3.1 ns, gear integration and a 2.5 ps maximum step, at tt, ss, ff, ss at -40 C and 1.71 V and ff at 125 C and 1.71 V, for each sizing. The short tdc bench (`benches/tdc/tdc_bench.py --stimulus short`) with the drivers before and after the change at tt and at ss, -40 C and 1.71 V, and after it at ss, ff and ff, 125 C and 1.71 V; the tdc bench's ramp (`--stimulus ramp --figures`) at ss after it. All schematic, outside signoff.
