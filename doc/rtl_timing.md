# Loop logic timing

Every register of `devspread_ctrl` is clocked on the falling edge of `ref_clk`, so every register-to-register path has one reference period (20 ns). The TDC reading is registered at one falling edge and the DAC code computed from it leaves at the next, so the ring decode, the product of the code and the filter's sums must settle within that period. Paths between registers that change rarely (1/g, K2, the target) have the same period, because the timing check knows no multicycle paths and none are declared.

## Reading to DAC code

The decoder forms the fine step and the wrap flag for every candidate stage and both halves of the ring period from registers (the previous fine phase, the window's sign and the valid flag). After the reading it only finds the unstable stage and selects them, so the fine step is ready as early as the ring phase. For each kind of candidate (middle of three, isolated, any) the lowest stage's step is found by a tree of selections four deep, and the kind is chosen last. The step choices take copies of the sign and valid flops of their own, which load them 180 times. The count step comes from the counter registers alone.

The loop filter keeps K2 y, the integral and the output each as one carry-save tree with a single carry-propagate adder. The decayed state, the target term and the count step's product are compressed while the ring is decoded. The fine step's six rows, the wrap and the feed enter last. Negative rows enter inverted, and their +1 goes into a free low bit of another row. The phase error in `qnc_lms`, which also feeds the gain update and the debug row, is built the same way from 1/g and its multiples by 30 and 960, with e_q and c0 as two rows of their own, and its test for a phase error under one period reads only the top eight bits of the sum.

Each adder ends at the width its value needs, with the bounds below. Beyond them the trees' upper bits are unused and drop out of the netlist.

| Value | Bound | Width |
|---|---|---|
| 1/g | 1/8 (g is held at 8 or more, and a Newton step from below never overshoots) | 24 bits, 24 fraction bits |
| code/g | 960/8 = 120 output periods | |
| target (e_q + c0), as used | 128 output periods (24-bit signed, 16 fraction bits) | |
| K2 (1 - a) | 16 x 56/64 = 14 (K2 has 20 fraction bits in 24) | |
| target term | 14 x 128 = 1792 DAC codes | |
| code term | 14 x 120 = 1680 DAC codes | |
| K2 y | (1792 + 1680)/(1 - 1/8) = 3968 DAC codes, under 2^12 | 38 bits, 24 fraction bits |
| integral + feed + K2 y | 1024 + 2^7 + 3968 DAC codes, under 2^13 | 38 bits |
| output, (Kf + 1) K2 y + integral + feed | 49 x 3968 + 1024 + 2^7 codes, under 2^18 | 44 bits |

## Registered products

Products of registered values are formed over two register stages, each stage multiplying by one half of the second factor. K2/g is registered in the halves of 1/g and summed with the multiplication by 56/64 into the step, from which the step's multiples by 30, 960 and Kf + 1 are registered. The step reaches the filter two cycles after 1/g, as before. K2 times the target is registered in the target's halves a row ahead and summed, times 56/64 and again times Kf + 1, into the target terms. 1/g takes one Newton step every four cycles as r (2 - g r) = 2r - r (g r), with g r and r (g r) each registered in halves, so that no full product is formed within a cycle. A power-of-two seed is within a factor of two, so 1/g is within 2^-16 after four steps and at its 24-bit precision after five (20 cycles), well inside the start sequence. 1/g is kept in three registers (filter, phase error, Newton steps), because a single copy loaded every multiplier.

The gain's settled window is judged a cycle after its last update from the registered gain, as two sums that must both stay positive, so the flag is set one cycle later than before.

## Modulator

The modulator starts from registers. N less the triangle's offset is the output register of `spread_triangle`, which takes the selected N while the triangle is held and moves by the step while it runs, and the excitation flag is a flop fed from the held configuration. No path from the configuration flag (`taking_config`) or the N selection enters `mash2`, which a test of `tests/test_rtl_timing.py` checks on the elaborated design.

The modulator's second stage and the carries of both stages come from one three-input sum (acc1 + acc2 + N + dither), whose top two bits are the sum of the two carries. The next target, c0 + e_q after the coming edge, is formed in `mash2` as

target = (carry1 + carry2 + excitation sum) 2^24 + c0 - acc1 - N - dither

The held c0, ~acc1, ~N and 2 - dither are four rows of one sum of registers, and after the carry chain of the three-input sum only the top eight bits of the target are added. `canceller.target_ahead` registers the result, so c0 is no longer added after the modulator.

The sequencer's band search compares its counts with N taken from a flop of its own, a cycle after START, instead of the selected N.

## The check

`make logic-timing` (`benches/logic/logic_timing.sh`) maps `devspread_ctrl` with Yosys (Booth multipliers, Sklansky adders) and the flow's own ABC speed script, with the platform's ABC driver (`sky130_fd_sc_hd__buf_1`), load (5 fF) and dont-use cells, to the ss 100C 1.60 V library. OpenSTA reports the worst setup slack with a 20 ns clock on the falling edge of `ref_clk` and a 5% late derate, on the clock's own path group. OpenROAD then buffers and sizes the netlist without placement (`repair_design` with a fanout limit of 16 and the platform's wire RC, `repair_timing`) and reports the slack again.

ABC's speed script downsizes every gate off its own critical path, so most paths end within a nanosecond or two of the worst one and the unsized figure follows the worst path in ABC's delay model. ABC also buffers a high fanout as a chain of small buffers (one 1/g bit went through 20 of them, 11.6 ns), which the placed flow removes before it builds its own trees. Without placement `repair_design` cannot build those trees: with the buffers removed first, the repaired slack of the same netlist fell from -2.10 to -7.55 ns (run r2), so the check keeps ABC's buffers. Neither figure replaces the placed flow.

## Runs

All figures come from `benches/logic/logic_timing.sh` (synthesised netlist, no placement), at ss 100C 1.60 V with a 20 ns clock on the falling edge and a 5% late derate. The logic of each run is the named commit with the loop files (`loop_filter`, `qnc_lms`, `mash2`, `tdc_decode`) as described. A path is named by the nets that its start and end registers drive. Runs r8 to r20 ran the script of `make logic-timing` on the working tree's sources at each step, and r20 is the logic this document describes.

| Run | Logic | Mapping | Unsized slack | Repaired slack | Worst path, unsized / repaired |
|---|---|---|---|---|---|
| r0 | commit 87dbfb2 | ABC default script, no constraints | -34.97 ns | -14.52 ns | `state[2]` / `state[1]` to `canceller.target_ahead[28]` |
| r0s | commit 87dbfb2 | flow's ABC speed script, platform driver and load | -7.05 ns | -6.44 ns | `decoder.count_q[0]` to `dac_code[7]` |
| r1 | commit 87dbfb2, START and RUN decodes replaced by registered flags (controller not committed), carry-save filter and phase error, decoder selection, modulator negation beside the carry | same | -3.07 ns | -2.40 ns | `canceller.load` (START flag) to `modulus[2]` / `modulus[3]` |
| r2 | commit 357f8dc (sequencer with registered flags), r1's loop files with the step's multiples and the target terms in carry-save form, the feed as a late row, 1/g Newton steps in halves | same | -2.90 ns | -2.10 ns | `start_sequence.gain_divider.load` to `band[3]` / `canceller.target_ahead[27]` |
| r3 | commit 357f8dc, r2's loop files with 1/g in three copies, r (g r) for the Newton step, the settled window as two sums, the adders narrowed to the bounds above, the modulator's carries from one sum | same | -2.01 ns | -1.88 ns | `start_sequence.gain_divider.load` to `canceller.target_ahead[27]` |
| r4 | commit 8f84bf7 (r3's loop files as committed) | same | -2.01 ns | -1.88 ns | `start_sequence.gain_divider.load` to `canceller.target_ahead[27]` |
| r5 | commit 8f84bf7 with N less the triangle's offset registered in `spread_triangle` (not committed, see below) | same | -1.05 ns | -0.67 ns | `start_sequence.gain_divider.load` to `canceller.target_ahead[27]` |
| r6 | commit 367ab35 | same | -2.01 ns | -1.88 ns | `start_sequence.gain_divider.load` to `canceller.target_ahead[27]` |
| r7 | commit 367ab35 with the over-range hold in `loop_filter`, `lock_detect` and `devspread_ctrl` (see below) | same | -1.82 ns | -1.31 ns | `filter.k2_high[2]` to `filter.output_960[35]` |
| r8 | commit d0cb2e7 | same | -2.41 ns | -2.23 ns | `decoder.state_q[1]` to `dac_code[7]` / `filter.k2_high[5]` to `filter.output_960[35]` |
| r9 | commit d0cb2e7 with N from the triangle's register, the excitation flag from the held configuration, c0 as a row of the next target in `mash2`, the band search's N from a flop | same | -1.44 ns | -0.99 ns | `filter.k2_high[7]` to `filter.output_960[35]` / `decoder.state_q[2]` to `filter.integral[25]` |
| r10 | r9 with e_q and c0 as rows of the phase error, the decoder's step picked for each kind of stage | same | -1.12 ns | -0.87 ns | `filter.k2_high[3]` to `filter.output_960[36]` / `decoder.fine_before[2]` to `dac_code[2]` |
| r11 | r10 with both signs of the decoder's step differences formed, the test for a phase error under one period from the top bits | same | -1.33 ns | -1.04 ns | `decoder.state_q[5]` / `decoder.state_q[3]` to `canceller.row_used` |
| r12 | r11 with the excitation flag as a flop, the decoder's selection as a tree | same | -1.73 ns | -1.34 ns | `decoder.state_q[14]` / `decoder.state_q[8]` to `filter.decay[31]` |
| r13 | r12 with copies of the sign and valid flops for the decoder's step choices | same | -0.49 ns | -0.30 ns | `held_n[1]` to `band[3]` |
| r14 | r13 with the decoder of r11 (not kept) | same | -1.67 ns | -1.52 ns | `decoder.state_q[9]` to `filter.integral[32]` |
| r15 | r13 with the band search's comparison as two sums (commit 839c7ce) | same | +0.41 ns | +0.41 ns | `decoder.count_q[1]` to `canceller.row_used` |
| r16 | r15 with the step gauge and the gain update on phi less its running mean, taken from phi in the reading's cycle | same | -3.97 ns | -2.23 ns | `decoder.count_q[1]` / `decoder.count_q[0]` to `canceller.phi_mean` |
| r17 | r16 with phi and its row's flags held a cycle before the update | same | -2.69 ns | not run | `canceller.phi_mean[1]` to `canceller.phi_mean[29]` |
| r18 | r17 with the mean 18 bits wide at 2^-14 period (commit 48d21d3) | same | -0.28 ns | +0.06 ns | `decoder.state_q[6]` to `filter.decay[31]` / `held_n[1]` to `band[3]` |
| r19 | r18 with the gain update on first differences of e_q and phi in place of the running mean, the reading's row used in its own cycle | same | -1.37 ns | -1.03 ns | `decoder.count_q[0]` / `decoder.count_q[2]` to `canceller.row_used` |
| r20 | r19 with the reading's row held a cycle before the update (this document's logic) | same | -2.08 ns | -1.40 ns | `decoder.state_q[4]` to `filter.integral[18]` / `filter.k2_high[1]` to `filter.output_960[35]` |

In r4 (the same netlist as r3) the worst path (21.6 ns) starts at the sequencer's configuration flag, selects N, runs through the triangle's 29-bit subtraction (mapped as a ripple chain of 13 `maj3` cells, 9.3 ns), the modulator's sum and the addition of c0 into the registered target. The next groups, unsized and repaired, are the reading to `dac_code` (-1.58 and -1.35 ns), K2/g to the step's multiples (-1.54 and -1.19 ns), the gain update (-1.40 and -1.09 ns) and the reading to the integral (-1.35 and -0.90 ns). Setup at ss was therefore still open in r4 by about 2 ns.

ABC reports 27.2 ns for its own critical path in r4, against 21.6 ns for the worst path in OpenSTA, so no single path sets the figure. The adders that ABC takes as off its critical path are mapped as ripple chains (13 `maj3` cells, 11.6 ns, in the gain update of r4), and those ripple chains limit most of the groups above.

## Loop behaviour

No latency was added between the reading and the DAC code, and the step, the target terms and the over-range terms arrive at the same edges as before with the same values. The filter's sums are exact in their widths, so its output is unchanged. 1/g takes a Newton step every four cycles instead of two, and the gain's settled flag is set a cycle later. `make model-response` at commit 8f84bf7 (model, default oscillator table, 30 ps TDC, 1.2 GHz, spread off, K2 numerator 83000) gives the figures below, against 0.750, 0.952 and 1.243 MHz before.

| Loop-gain error | -3 dB point | Peaking |
|---|---|---|
| -20% | 0.751 MHz | 1.71 dB |
| 0 | 0.948 MHz | 1.47 dB |
| +25% | 1.236 MHz | 1.34 dB |

The registered N moves no word while the triangle runs or is held. In START the modulator still runs on the previous N for one edge, and after reset the modulus keeps its reset value 16 for one edge more, so the loop test's check of the modulus range starts an edge later. The triangle's step is taken from the register two edges after START, long before the triangle starts, and the excitation flag follows a new configuration two edges after START. The ramp, its quarters, the slope feed and the restart at the top keep their edges, so the monitor and the feed need no delay, and e_q still describes the modulator's words against the N it used. The target's value is unchanged, so the filter sees the same rows at the same edges.

`make model-response` does not build at commit d0cb2e7, because its rule leaves out the logic bench's load check, so its three runs of `benches/logic/logic_response.py` (same options) were made on the logic bench that `benches/logic/logic.sh` built from the working tree of r15 (model). They give 0.754, 0.947 and 1.237 MHz with 1.70, 1.46 and 1.35 dB of peaking at -20%, 0 and +25% of loop gain, within 0.004 MHz and 0.01 dB of the table above.

## Configuration paths

The worst path of r4 ran from the sequencer's configuration flag through the N selection, the triangle's 29-bit subtraction and the modulator's sum to the addition of c0 before `canceller.target_ahead`. Run r5 registered N less the offset only while the triangle ran, so the flag still reached the modulator through the N selection (-1.05 and -0.67 ns). From r9 on, the modulator starts from registers and c0 is a row of the target's sum (see Modulator), and `canceller.target_ahead` keeps +0.28 ns or more in every run, against -1.73 ns in r8. The band search's path ran from N through the count's difference, its magnitude and the comparison with the kept distance, three carry chains in series (20.1 ns in r13). It takes N from a flop from r9 on, and from r15 on compares the signed difference with the kept distance as two sums (difference less the kept distance, and difference plus the kept distance less one), so one carry chain follows the count.

The worst setup slack of each group of end registers, unsized, from OpenSTA on each run's netlist, is below.

| End registers | r8 | r9 | r12 | r13 | r14 | r15 |
|---|---|---|---|---|---|---|
| `dac_code` | -2.41 ns | -0.69 ns | -1.42 ns | +0.08 ns | -1.45 ns | +0.74 ns |
| K2 y (`filter.decay`) | -1.40 ns | +0.09 ns | -1.73 ns | +0.47 ns | -1.51 ns | +1.16 ns |
| `filter.integral` | -1.70 ns | -0.99 ns | -1.61 ns | -0.38 ns | -1.67 ns | +1.01 ns |
| step multiples (`filter.output_960` and others) | -2.25 ns | -1.44 ns | -1.10 ns | +0.01 ns | -1.01 ns | +1.14 ns |
| target terms (`filter.target_output` and others) | -1.23 ns | -0.33 ns | -0.61 ns | +0.39 ns | -1.67 ns | +1.60 ns |
| `canceller.target_ahead` | -1.73 ns | +2.59 ns | +0.28 ns | +2.50 ns | +1.43 ns | above +3 ns |
| `canceller.row_used` | -0.86 ns | -0.23 ns | -1.52 ns | +0.44 ns | -1.21 ns | +0.41 ns |
| `debug_phi` | -0.49 ns | +0.03 ns | -0.56 ns | +0.55 ns | -0.35 ns | +1.67 ns |
| Newton step (`canceller.trial`, `canceller.product_*`) | -1.88 ns | -0.85 ns | -1.12 ns | +0.07 ns | -1.23 ns | +1.01 ns |
| gain update (`canceller.gain`) | +1.17 ns | -0.39 ns | -1.25 ns | +0.47 ns | -0.85 ns | +0.72 ns |
| `band` | -2.15 ns | -0.34 ns | -0.76 ns | -0.49 ns | -0.68 ns | +1.69 ns |
| accumulators (`modulator.acc1`, `modulator.carry2`) | +2.08 ns | -0.45 ns | -0.85 ns | -0.10 ns | -1.11 ns | +1.21 ns |
| `modulus` | -0.26 ns | +1.51 ns | +0.64 ns | +2.92 ns | +1.44 ns | above +3 ns |
| serial dividers | +0.04 ns | +1.02 ns | -1.13 ns | +1.92 ns | +0.91 ns | +2.83 ns |
| `kdco_measured` | +0.50 ns | +0.19 ns | -0.53 ns | +0.58 ns | -0.75 ns | +2.56 ns |

Groups whose logic no run changed moved by up to 4.0 ns (the serial dividers, `modulator.acc1`, the gain update), because ABC maps again for any change and takes adders it finds off its own critical path as ripple chains of `maj3` cells. The logic of r9 mapped with a delay target of 18 ns instead of 20 ns gave the same netlist, so the flow's script does not follow the target. The copies of the decoder's sign and valid flops, which load the 180 step choices besides the loop filter's and the phase error's rows, came with the largest move, every group up by 0.5 to 3 ns from r12 to r13, and r14, the same logic with the decoder of r11 and no copies, fell back to -1.67 ns. One pair of runs cannot separate the copies' own effect from the mapping's scatter, so they are kept for r15 but not credited with a figure. Run r15 closes setup with +0.41 ns unsized and after repair, worst from the TDC count register through the phase error to `canceller.row_used`. The margin is small against the scatter above, so a change anywhere in `devspread_ctrl` can reopen it without any path of its own getting longer, and the placed flow remains the reference.

The gain update that takes phi less its running mean (r16) put two 32-bit carry chains after the phase error's sum and opened setup by 2.2 ns after repair. Holding phi and its flags for a cycle moved the worst path onto the mean's own two chains (r17), and keeping the mean at 18 bits, enough for rows under one period at 2^-14 period, brought the worst path back to the reading into K2 y, -0.28 ns unsized and +0.06 ns after repair (r18). The update now acts a cycle later, which moves the settled flag of a good preset by one cycle.

The update on first differences (r19) tests the reading's row in its own cycle, and the worst path ran from the TDC count through the phase error to `canceller.row_used` (-1.03 ns after repair). With the row held a cycle before the update (r20) no path from the reading reaches the update, but the worst paths moved to the filter's reading-to-integral and step-multiple paths, whose logic no run since r15 has changed and which closed with +1.01 and +1.14 ns there. Setup is therefore open by 1.40 ns after repair in this short run, from the mapping's scatter rather than from a longer path, and stays on the pending list until the placed flow judges it.

## Over-range hold

An over-range reading in lock holds the filter's registers (the loop logic document, Over-range readings). The hold is the AND of two registers, the decoder's `over_q` and `lock`, and it joins `run` in one select formed ahead of the late sums, so the sums of K2 y, the integral and the DAC code still pass a single select before their flops. The lock detector's skip comes from a flop of the debug row. The TDC target's conversion from ps runs in the register block on `pclk` and adds no reference-domain path. The configuration's N and target reach `devspread_ctrl` from the shadow registers as before.

Runs r6 and r7 are the same check on the tree before and after the change. The worst setup slack of each group of end registers, unsized, from OpenSTA on each run's netlist, is below. ABC maps the whole netlist again for any change, and the configuration-to-target path, which the change does not touch, moved by 0.8 ns, so the gains are mapping noise rather than the change's. No group got worse but the lock flag's, by 0.03 ns of its 14.4 ns.

| End registers | r6 | r7 |
|---|---|---|
| `dac_code` | -1.58 ns | -1.20 ns |
| K2 y (`filter.decay`) | -1.27 ns | -0.56 ns |
| `filter.integral` | -1.35 ns | -0.61 ns |
| `canceller.target_ahead` | -2.01 ns | -1.19 ns |
| `debug_phi` | -0.49 ns | +0.25 ns |
| `lock` | +14.37 ns | +14.34 ns |
