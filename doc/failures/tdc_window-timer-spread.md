# Over-range timer ended windows past the earliest read

**What failed.** With the ring's high-vt supply switches, the over-range timer ended the longest window 8.52 ns after en rose at ss, -40 C and 1.71 V, and en fell 9.35 ns after the reference edge there. With a reference of 45% duty the logic reads 9 ns after that edge, so the ring was still running at the read with `over` low. At ff the same timer ended windows at 4.68 ns, so the timer spread 1.82 to 1 and no single resistor could meet both the read at ss and -40 C and the 4 ns that lock windows at 0.8 GHz need at ff.

**Cause.** Two parts of the timer moved with the transistor corner. The resistor was 0.4 um of generic poly, whose width the kit shrinks by 0.022 um at ss and widens by as much at ff, so with the sheet corners and the temperature coefficient it spread by 1.74 from ff to ss, against 1.57 for a 2 um resistor. The sense inverter was regular-vt, and at ss and -40 C its two thresholds add up to more than the 1.71 V supply, so it tripped at 0.69 V (0.41 of vdd) against 0.44 to 0.50 of vdd at the other corners, 1.2 ns later on the ramp.

**Fix.** The resistor is 2 um wide and 204 um long (105 squares), the sense inverter is low-vt with a weak pull-up, so it trips between 0.82 and 0.87 V at every corner, and the discharge switch is 4 um. Because the trip point is nearly a fixed voltage, a window at 1.89 V runs longer than one at 1.71 V, which offsets part of the ff to ss spread. The timer then ends windows at 4.29 ns at ff and 6.51 ns at ss, 1.52 to 1, and en falls at most 7.42 ns after the reference edge at ss and -40 C. A low-vt gate cap in place of the regular one moved the windows by under 1%, so the cap is unchanged.

| Corner | Longest window before, ns | After, ns | en fall after the reference edge before, ns | After, ns |
| --- | --- | --- | --- | --- |
| tt, 27 C, 1.8 V | 6.02 | 5.31 | 6.64 | 5.99 |
| ss, 125 C, 1.71 V | 7.66 | 6.51 | 8.49 | 7.43 |
| ff, -40 C, 1.89 V | 4.68 | 4.29 | 5.14 | 4.81 |
| ss, -40 C, 1.71 V | 8.52 | 6.50 | 9.35 | 7.42 |
| ff, 125 C, 1.71 V | 5.14 | 4.81 | 5.73 | 5.48 |
| ss, 125 C, 1.71 V, low resistors and caps | 6.31 | 5.28 | 7.14 | 6.20 |
| ff, -40 C, 1.89 V, high resistors and caps | 5.76 | 5.37 | 6.22 | 5.89 |

**Run.** A deck of tdc_window and gro alone, with the reference through the receiver and divider edges 2, 9 and 15 ns after it, gear integration and a 20 ps maximum step, at the seven corners (headers from benches/corner_header.sh with the edits of mk/tdc.mk and mk/crossings.mk), with the timer node and the sense output saved. The short tdc bench (`benches/tdc/tdc_bench.py --stimulus short`) at the same corners read the same longest windows after the change within 0.01 ns. All schematic, outside signoff.
