# Loop logic

The loop logic (`devspread_ctrl`) runs in the reference domain. Every register is clocked on the falling edge of `ref_clk`, so the TDC state, frozen since the window closed, is sampled 10 ns after the reference edge. The DAC code computed from that reading leaves at the next falling edge, 1.5 reference periods after the edge it measures, and is then held for a period. Reset is active low. It is asserted asynchronously and released through a two-flop synchroniser (`reset_sync`) on the falling edge, so every register leaves reset on the same edge, two falling edges after `rst_n` rises. Every register has a reset value, so no output is unknown while `rst_n` is low even with `ref_clk` held still.

With `cal_stored` set, the logic starts from stored calibration. After reset it sets the band, presets the DAC code, holds `byp` high through a bias wait of `bias_wait_cycles` reference cycles until the loop starts, and divides for K2 and for the slope feed. Both divisions are held in load for as long as the sequencer is in START, so they start from a level and cannot miss a one-cycle pulse. The loop then runs, and the first TDC difference (against the state left from before the loop ran) is discarded. Counting the first falling edge after `rst_n` rises as edge 1, the loop starts at falling edge max(`bias_wait_cycles` + 4, 42), and the reading at that edge is only a base. Without a bias wait this is the same edge as before the synchroniser, because the loop now starts on the edge that completes both quotients.

The configuration and stored calibration are taken only in START, from the register block's shadow registers, and held until the next START. A `restart` pulse returns the sequencer to START from any state, so a new configuration takes effect through a relock from stored calibration without a reset. The bias wait runs only once after reset, so `byp` stays low through a restart. While spread is on, the restart waits for the top of the triangle, where N is back at its target and the DAC code is near the one it will be preset to. With `cal_stored` clear the sequencer searches the band and counts the oscillator gain after the bias wait, as described under Calibration, and then starts the loop from the values it found once the divider edge has been aligned with the reference edge, as described under Loop start.

## Calibration

The sequencer (`sequencer`, instantiated in `devspread_ctrl`) measures the oscillator by counting `mon_clk` edges, which `mon_increment` delivers each reference cycle. The target count follows from N alone, because `mon_clk` is the output divided by 16 and a reference cycle is 20 ns. Over 32, 64 and 256 cycles the target is 2N, 4N and 16N counts. Each measurement first lets 4 cycles pass after the band or code has changed, because `mon_increment` reaches the sequencer three cycles after the edges it counts.

| State | Action | Cycles |
|---|---|---|
| START | Configuration taken, band and code preset (stored values, or band 8 and code 512), divisions loaded | 1 |
| BIAS | The bias wait of `bias_wait_cycles` cycles, once after reset. `byp` stays high from reset through the search and the counts until the loop starts, because the vbp filter would hold a bias that is still settling for about a millisecond (the design review, CR-4) | bias wait + 1 |
| MEASURE | Band bits b3 to b0 by binary search, one 32-cycle count each at code 512. A trial bit stays set when its count lies above 2N, because the frequency falls as the band number rises | 4 x 36 |
| MEASURE | The chosen band and the next slower one counted over 64 cycles at code 512, and the one nearer 4N kept (the design review, DR-9). The slowest band has no neighbour and skips this step | 2 x 68 |
| MEASURE | Counts of 256 cycles at codes 128 and 896 (DR-3) | 2 x 260 |
| SLOPE | Kdco = (count at 896 - count at 128) x 3.125 MHz / 768 LSB, formed as the difference times 1041667 / 256. A difference of zero or less fails | 1 |
| DIVIDE | Preset code = 128 + 768 (16N - count at 128) / difference by a serial division, rounded | 30 |
| PRESET | A code outside 0 to 1023 fails. Otherwise the code is preset and K2, the slope feed and the LMS gain are loaded | 1 |
| ACQUIRE | Waits for both quotients with the measured Kdco while the divider counts the held word | 39 |
| ALIGN | Waits for the reading that shows the divider edge just behind the reference edge once the TDC step has been measured, as described under Loop start | 1 to 8N, at most 256 |
| RUN | The phase loop runs | |
| REF_WAIT | After a loss of reference, 16 clean cycles, then RUN again (or a new search if calibration had not finished) | 16 |
| FAIL | `cal_fail` set, `lol` held, lock never asserted, `byp` left as it was, left only by a restart | |

The LMS gain is loaded in PRESET with 667/N raw TDC steps per output period, which is the steps in one reference period at a 30 ps step, scaled by the target period. That division is loaded in START and is complete long before it is used. During the loop start the sequencer measures the step and loads the gain again from the measurement, as described under Loop start. When calibration completes, the result outputs take the band, the preset code, the gain preset of 667/N and the measured Kdco, and then follow the band, code and gain while locked as with stored calibration.

The target is outside every band when the chosen band's linear estimate leaves the DAC range, or when the two gain counts show no slope. In both cases the sequencer raises `cal_fail` and never runs the loop, so `lol` stays set. A relock after a loss of reference uses the band and code that calibration found, and the gain and K2 already in use.

From the release of `rst_n`, the search starts after the bias wait and both quotients are ready about 870 cycles later (17.5 us). Through the model at 1.2 GHz with the registers' default bias wait of 100 cycles, the quotients were ready 19.78 us after release, the sweep started the loop 6 cycles later and lock followed at 22.42 us (logic bench case `search_1200`, below). Before the step was measured the same case locked at 22.92 us, and without the sweep at 24.30 us.

The registers' default bias wait stays at 100 cycles (2 us). With `byp` held, the bias bench's settling figure (`settle_us`, the DAC current at code 0 within 0.1% of its final value after a 10 ns supply ramp) reads 1.98, 2.56 and 1.62 us at tt, ss and ff (`signoff sim signoff/devspread.toml bias --corner` at each corner, working tree, schematic). At ss the current is still 6.7% low 1.5 us after the supply and within 1% only after 1.97 us (the same deck with the current written out, outside signoff), and the first band count starts when the wait ends, so a shorter wait would search the bands on a current several percent low. Because `byp` now stays high through the search, the current is within 0.1% before the neighbour comparison and the gain counts begin, 2.9 and 5.6 us after the wait.

The sequencer's mode flags leave from flops that are set from the next state. `running` has four copies, one each for the decoder, the canceller, the filter and the lock detector, and `taking_config`, which selects N in START, has its own flop, so no state decode fans out into the datapath. The selected N reaches the divisions and the triangle's N register, but no logic of the modulator.

## Loop start

After the search and the gain counts the divider edge can lie anywhere in the reference period, because calibration runs for about 875 cycles at frequencies other than the target. Pulled in from there, the loop needed up to 138 cycles, and with the divider edge near a falling edge of `ref_clk` a word change could meet the divider's load edge and be loaded torn (the design review, RV-17). The divider circuit cannot be restarted, so after a search the sequencer sweeps the divider edge to the reference edge with a fixed word before the loop starts.

From the edge after the one that presets the DAC code, the output register of `mash2` holds a fixed word instead of the modulator's word, the whole part of N plus one, or plus two when the fraction is 0.75 or more. The accumulators, the dither and the excitation sequence run on, so e_q and its delay line still describe the fractional part when the loop starts. The held word moves the divider edge later by 0.25 to 1.25 output periods each cycle (about one period at 0.8 and 1.2 GHz with spread, where N lies just below a whole number), so the edge sweeps the whole reference period in at most 4N cycles, and since the word does not change, a divider edge that passes a falling edge of `ref_clk` loads it whole. The loop filter is held at its preset through the sweep, so the sweep leaves no frequency error in the integrator.

During the sweep each reference edge opens a window that the next divider edge closes, because a reference edge that comes while a window is open is ignored. The reading is therefore over range while the divider edge is more than the over-range time behind the reference edge, and comes back into range, with the reference first, once the edge has passed the reference edge, at most two sweep steps behind it. In ALIGN, once both quotients are ready, the first reading in range with the reference first that follows a reading over range or with the divider first starts the loop at the next edge, and the modulator's word returns on that edge. The decision uses the reading's flags from the decoder's input flops, because the TDC outputs settle less than a nanosecond before the falling edge at ss and can feed no logic before a flop. The reading at that edge lies two to three sweep steps behind the reference edge, and the held word already loaded adds one more, so the pull-in starts at most 5 output periods behind (3.75 ns at 1.2 GHz with a one-period step), whatever phase calibration left. The modulator's excursions of up to two periods then keep every load edge clear of the falling edge. A reading counts only after the held word has been counted for three edges, because before that the modulator's own words move the edge by up to two periods. Through the model, from eight divider phases across the reference period at 1.2 and at 0.8 GHz, the loop started with the divider edge 1.62 to 2.99 ns (1.95 to 2.75 periods) behind the reference edge and no word changed within 4.69 ns of a load edge (logic bench cases `loop_start_1200_0` to `loop_start_800_7`, under Model and logic bench).

The sweep also measures the TDC step, so that the cancellation gain need not assume 30 ps (`step_gauge`, instantiated in `sequencer`). The window grows by the same time each divider cycle, and in each sweep one reference cycle has no divider edge. The first run of readings in range with the reference first, from code c1 to code c1 + D over m steps, and the first reading c2 of the next run, C cycles after c1, therefore give the reference period as (C - 1) D/m + c1 - c2 raw steps, whatever the oscillator's frequency error, and the gain g as that over N. The frequency error matters: at ss the preset code leaves the oscillator 1.4% slow at 1.2 GHz (code 465 against 507 to 525 in lock), which lengthens each sweep step from 0.83 to 1.14 ns, so a gain taken from the sweep step alone would be 37% high (model bench at ss, `signoff sim signoff/devspread.toml model --corner ss` on the working tree, model fitted on schematic block runs). The GRO's first-order shaped quantization leaves D and c1 - c2 within two steps each, which put g within 1.2% of the true value for steps of 18.8 to 45 ps and over-range times of 4 to 8 ns in the step gauge's unit bench (`tests/test_rtl_sequencer.py`, with the project's TDC model). Readings over range, with the divider first or before the held word has been counted for three edges are not used, a run ends at its first such reading, and a run of one reading starts the measurement again. The division (C - 1) D + m (c1 - c2) over m N takes 40 cycles by a serial divider, and a quotient from a sum at or below zero or outside half to twice 667/N is discarded, which leaves the gain at 667/N.

The loop therefore starts only on an entry into range that follows a complete first run, normally the entry of the second sweep, which is at most one sweep later than without the measurement. The measured gain is loaded within about 45 cycles of the loop start, while the loop is still pulling in, and it counts as settled, like a stored gain with `cal_gain_settled` set, so it is updated at the normal step and lock needs no settling window after a pull-in. The measurement is made once after each search, and a relock through ALIGN keeps the gain in use.

In the model bench's lock runs (128 starts a corner over 16 reference delays and 4 oscillator phases at 0.8 and 1.2 GHz with spread, and the same at ss with a 45 ps step) the loop started on cycles 990 to 1009 at ss and 990 to 1011 at tt, the same as without the measurement, and on cycles 991 to 1018 at ff, the loaded gain lay within -1.12% to +1.22% of 20 ns over the step and N, and the slowest lock took the times below (`signoff sim signoff/devspread.toml model --corner` at each corner, working tree, model fitted on schematic block runs). Before the measurement the gain started from 667/N, 17% low at tt, 9% high at ss, 50% high with the 45 ps step and 26% low at ff, and the LMS had to pull it in before lock (last column, the same bench on the logic of commit d0cb2e7, and at tt also on the working tree before the measurement). The slowest run with the 45 ps step lost 2% of gain to the pull-in offset at 0.8 GHz and is the only one above the design's aim of 25 us.

| Corner | TDC step | Over-range time | Slowest lock | With 667/N |
|---|---|---|---|---|
| tt | 24.90 ps | 5.32 ns | 23.35 us | 27.38 us |
| ss | 32.76 ps | 6.51 ns | 23.77 us | 28.04 us |
| ss | 45 ps | 6.51 ns | 26.50 us | 30.35 us |
| ff | 22.14 ps | 4.28 ns | 23.45 us | 27.73 us |

If no reading starts the loop within 256 cycles of entering ALIGN (one sweep takes at most 4N cycles, and the step measurement may need two), the loop starts with the modulator's word wherever the edge lies. For N of 30.75 and above the held word is limited to 31, where the sweep is too slow or runs the wrong way and ends in that time-out. A relock after a loss of reference that follows a search passes through ALIGN in the same way, with the word held from the end of the 16-cycle wait. A start from stored calibration is not swept, because the transistor loop run and the co-simulation expect the loop to start on the edge that completes both quotients. Such a start, and its relock, still begin at the phase the divider happens to have.

## Ports of devspread_ctrl

| Port | Direction | Width | Format | Meaning |
|---|---|---|---|---|
| ref_clk | in | 1 | | Reference clock, registers act on its falling edge |
| rst_n | in | 1 | | Reset, active low, asserted asynchronously and released through two flops |
| restart | in | 1 | | One-cycle pulse from the register block, returns the sequencer to START |
| tdc_state | in | 15 | | Frozen ring state, bit i is stage s_i |
| tdc_count | in | 5 | | Coarse counter q4..q0 |
| tdc_sign | in | 1 | | 1 when the reference edge came first |
| tdc_over | in | 1 | | Window beyond the readable range |
| mon_gray | in | 6 | Gray code | Free-running count of mon_clk rising edges, unsynchronised |
| lor_async | in | 1 | | Loss of reference from the watchdog in the monitor domain, unsynchronised |
| n_target | in | 29 | unsigned, 5 integer and 24 fraction bits | Mean divide ratio N |
| spread_enable | in | 1 | | Down-spread triangle on |
| cal_stored | in | 1 | | Start from the stored calibration below |
| cal_band | in | 4 | | Stored oscillator band |
| cal_code | in | 10 | | Stored DAC code |
| cal_gain | in | 24 | unsigned, 8 integer and 16 fraction bits | Stored cancellation gain g, raw TDC steps per output period, 8 or more |
| cal_gain_settled | in | 1 | | The stored gain comes from a settled lock, so a stored-calibration start counts it as settled |
| cal_kdco | in | 24 | unsigned integer | Stored oscillator gain in Hz per DAC LSB |
| cal_c0 | in | 16 | unsigned, 4 integer and 12 fraction bits | TDC target c0 in output periods, which the register block converts from the host's time |
| lock_cycles | in | 10 | unsigned integer | Cycles within the window before lock (64 by default) |
| bias_wait_cycles | in | 16 | unsigned integer | Reference cycles with `byp` high after reset (0 allowed) |
| band | out | 4 | | Oscillator band b3..b0 |
| dac_code | out | 10 | | Oscillator DAC code c9..c0 |
| modulus | out | 5 | | Divider modulus, 16 during reset |
| byp | out | 1 | | Bias filter bypass, high from reset until the loop first starts, low from START when `bias_wait_cycles` is 0 |
| lock | out | 1 | | Lock flag |
| lol | out | 1 | | Loss of lock flag, high from reset until the first lock |
| cal_fail | out | 1 | | Calibration failed, held until a restart |
| running | out | 1 | | The phase loop runs |
| triangle_quarter | out | 2 | | 0 and 1 for the first and second half of the falling ramp, 2 and 3 for the rising ramp, 0 while spread is off |
| spread_active | out | 1 | | The triangle runs |
| ref_toggle | out | 1 | | ref_clk divided by two, watched by the watchdog |
| mon_increment | out | 3 | unsigned integer | mon_clk edges counted in the last reference cycle |
| result_band | out | 4 | | Band in use |
| result_code | out | 10 | | DAC code, followed while locked |
| result_gain | out | 24 | as cal_gain | Gain g, followed while locked |
| result_kdco | out | 24 | as cal_kdco | Oscillator gain in use |
| debug_code | out | 11 | signed integer | TDC code in raw steps |
| debug_code_valid | out | 1 | | Low for a discarded or over-range code |
| debug_e_q | out | 32 | signed, 8 integer and 24 fraction bits | Accumulated quantization error e_q in output periods, as subtracted from this row's code |
| debug_phi | out | 24 | signed, 8 integer and 16 fraction bits | Phase error phi in output periods |
| debug_gain | out | 24 | unsigned, 8 integer and 16 fraction bits | Cancellation gain g |
| debug_phase | out | 10 | unsigned integer | Decoded ring phase P, 0 to 959 |

`mon_gray` and `lor_async` pass through two flops each. The Gray count is converted to binary after its flops and differenced each cycle, so one flop that settles a cycle late moves one edge between two increments and loses none. The result outputs are set from the configuration in START and then follow the band, the code and the gain while lock is set, so that the host can store them for a fast relock.

The debug outputs form one row. They are registered at the same edge as the DAC code computed from them, from the reading captured one falling edge earlier.

## Phase measurement

`tdc_decode` turns the ring state and count into the phase P = 30q + ph (mod 960). The unstable stage u is the one whose level equals that of the stage before it. A clean state has one such stage. When a misread stage adds a pair of neighbouring candidates, the isolated candidate is taken, and a run of three is taken at its middle. The fine phase is (u - 1) mod 15 in the first half of the ring period and 15 more in the second. The half is taken from the level at the edge, found as the majority of the three stages 6, 7 and 8 places ahead of u, so that one misread stage moves the phase by one step at most. For a clean state this is the same as reading s0.

The code is the increase of P since the previous reading, taken in 0 to 959 and negated when `tdc_sign` is 0. The previous reading is replaced by the current one every cycle, so a reading taken with `tdc_over` set becomes the base of the next difference and is itself marked invalid.

For the arithmetic the code is also given in parts: the count step s_q = ±(q - q'), the fine step s_f = ±(ph - ph') and a wrap flag w, with the sign of the window, so that code = 30 s_q + s_f ∓ 960 w (the wrap acts against the sign of the rest). The count step comes straight from registers, so its products are formed while the ring state is still being decoded. All three parts are zero for an invalid code.

## Cancellation and normalization

The modulus that leaves at falling edge k is loaded by the divider output at its edge k+1 and counted up to edge k+2, so its error appears in the reading of reference edge k+2. `qnc_lms` therefore delays e_q by two cycles. The phase error is

phi = code/g - e_q - c0

in output periods, where 1/g is kept by Newton steps (one every two cycles) from a power-of-two seed. code/g is formed from the code's parts with 30/g and 960/g registered a cycle after 1/g. A discarded code gives phi = 0 and an over-range code gives phi = 4 periods with the sign of the window, which the filter takes only before lock (see Over-range readings).

The gain follows the sign-data update on first differences, g += 2^-6 sign(e_q(k) - e_q(k-1)) G (phi(k) - phi(k-1)), where G is g rounded down to a power of two (so the step is half to all of 2^-6 g times the change of phi, without a multiplier). Both rows of a difference must have a valid code, no over-range flag and |phi| under one period, so no difference spans a discarded or over-range reading or the loop start. The update is applied only when the code is valid, |phi| is under one period and the 16-cycle mean of phi is inside the lock window, because a pull-in ramp correlates with the excitation sequence below. The gain is held between 8 and 256. The gain adapts only after the mean has been inside the window for 16 cycles, because a pull-in ramp that passes through the window still correlates with the modulator's error. The differences matter near integer N, where e_q keeps the sign of the modulator's slowly drifting offset (its mean sign is about -1/2 at integer N and runs near -1 for tens of cycles at the top of the triangle). An update on e_q and phi themselves would then integrate phi, which adds a second path through the phase detector and raised the closed-loop peaking to 3.56 dB, and would integrate a phase offset left from pull-in into the gain. The difference of e_q is the modulator's word less N, whose sign averages zero, and a constant phase has no difference. The first 256 updates after a preset take a step four times larger (2^-4), so that a preset 20% off is mostly corrected within about 100 updates. The gain is counted as settled when a window of 64 updates moves it by less than g/64 at the larger step or g/256 at the normal one, which leaves it within about 2% of its true value. A stored-calibration start with `cal_gain_settled` set counts the stored gain as settled from the start and updates it at the normal step, because it was read from a settled lock; with the bit clear the stored gain is treated as a preset. A gain measured during the loop start is counted as settled in the same way.

## Loop filter

`loop_filter` realizes H(z) = K2 (1 - a)/(1 - a z^-1) (Kf + 1/(1 - z^-1)) with a = 8/64 (pole at 16.5 MHz) and Kf = 48. The accumulator includes the current sample and holds its state in DAC codes, clamped to 0 to 1023 so that it does not wind up at a rail. The output is rounded and clamped to the DAC range. K2 is 83000 * 2^20 / Kdco (so K2 Kdco Kf is 2 pi 0.63 MHz) and is computed by a serial divider in 38 cycles.

The earlier a = 23/64 and Kf = 58 put the model's -3 dB point at 0.723, 0.911 and 1.230 MHz for loop-gain errors of -20%, 0 and +25% (`make model-response` with K2 numerator 66200, from the model). The ratio of the outer two, 1.70, is wider than the 1.67 of the limits, so no K2 fits both. The model behaves like a discrete loop with about two reference periods of delay, in which a lower Kf narrows that ratio and a higher pole keeps the peaking at -20% under 2 dB. With the present values the linear calculation of the loop as built (`python3 benches/model/loop_linear.py` on the working tree, with the code 1.5 reference periods after the edge it measures and the divider edge 1.9 ns after the reference edge, tested in `tests/test_loop_linear.py`) gives 0.769, 0.960 and 1.224 MHz with 1.71, 1.47 and 1.26 dB of peaking for loop-gain errors of -20%, 0 and +25%. The higher pole passes more of the shaped TDC error above the loop bandwidth, which the jitter budget has to carry.

The figures below come from `make model-response`, run on the model around `devspread_top` with its configuration written over APB (default oscillator table, 30 ps TDC, 1.2 GHz, spread off) with K2 numerator 83000. A loop-gain error is made by storing Kdco that much too low. The -3 dB point is interpolated between tones 0.1 MHz apart, so it is good to about 1%, and the -20% point lies within that of the lower limit. Before the model wrapped the top, the same run gave 0.750, 0.952 and 1.243 MHz, because the loop then started a few cycles earlier against the tones. The table comes from commit c9dac57. At commit 8f84bf7, after the carry-save rework of the datapath, the same run gives 0.751, 0.948 and 1.236 MHz with 1.71, 1.47 and 1.34 dB.

| Loop-gain error | -3 dB point | Peaking |
|---|---|---|
| -20% | 0.756 MHz | 1.70 dB |
| 0 | 0.948 MHz | 1.47 dB |
| +25% | 1.238 MHz | 1.33 dB |

An update of the cancellation gain on e_q and phi themselves closes a second path through phi at integer N, because sign(e_q) then averages -1/2 and a change of g moves phi by the TDC target times dg/g. With that path the linear calculation gives 3.63 dB at the tt TDC step of 24.9 ps, and the model bench read 3.38 to 3.56 dB for integer_1200 at tt. No pole, zero or K2 removes that path, so the update works on first differences (see the cancellation gain above), with which the path vanishes at integer N and the linear calculation gives the filter's own figures. With the update on first differences and the gain preset from the measured step, the model bench reads 1.65, 1.61 and 1.69 dB of peaking at tt, ss and ff, worst over 0.8 and 1.2 GHz with spread and 1.2 GHz without, and -3 dB points of 0.911 to 1.033 MHz (`signoff sim signoff/devspread.toml model --corner tt`, and ss and ff, on the tree of the commit that made the change, model fitted on schematic block runs), as described in the failure note on loop peaking through the gain update.

The filter receives phi in its parts, the code and the target (phi = code/g - target), and keeps K2 y in DAC codes rather than y. Each cycle K2 y becomes a K2 y plus K2 (1 - a)/g times the code less K2 (1 - a) times the target. The coefficient K2 (1 - a)/g and the target term are formed ahead in two register stages each. The target term comes from the modulator's current error, which is the e_q of the row two cycles later, and the reading's flags choose between it, zero and the over-range value of 4 periods. After the reading, only the fine step and the wrap flag are still to come: the coefficient and its multiples by 30 and 960 are registered, the count step's product is formed during the decode, and the output uses the same three multiples of (Kf + 1) times the coefficient, so each sum is one carry-save tree ending in one carry-propagate adder. The coefficient is one cycle old, which does not matter because g moves slowly. The output uses the accumulator before its clamp, so it differs from H(z) only while the accumulator is at a rail, by at most the increment of one cycle.

The triangle's slope is fed into the accumulator. Each cycle of the ramp adds f_ref dN / Kdco DAC codes with the sign of the ramp. With dN = N/160000 this is N * 312.5 / Kdco, computed once as N * 625 / (2 Kdco) by a second serial divider in parallel with the first.

## Over-range readings

A window is (c0 + e_q) T in lock, with e_q up to about +1 output period, while the TDC's over-range timer is set so that every window ends before the earliest read at ss and -40 C and, with its spread of about 1.83 over corners, ends windows near 4 ns at ff (the design review, CR-3). The target is therefore a time, TDC_TARGET in ps (1900 by default), which the register block converts to periods of the applied N, as described under the register block in the peripheral logic document. At 0.8 GHz with spread on, lock windows then reach 3.11 ns in the model against the 4.0 ns timer (logic bench case `spread_800_ff`).

An over-range reading carries no code. Before lock it enters the filter as 4 periods with the sign of the window, which pull-in needs to come back into range. While `lock` is set when the filter acts on it, the reading holds the filter instead. K2 y, the integral and the DAC code keep their values for that cycle, and the cycle's slope feed of N 312.5 / Kdco codes is dropped (0.018 codes at 0.8 GHz with the logic bench's table). The hold is `over_seen && lock`, two registers, and the filter's late sums still pass a single select on their way to the flops.

The lock detector leaves the row of a held reading out of its 16-cycle mean and out of the mean's fill count, so the mean is not cleared and the gain goes on adapting after it. The row still counts as beyond the window, so a single held reading leaves lock set, while four in a row drop it and further over-range readings enter as in pull-in. The gain is never updated on an over-range row. The debug row shows the reading as invalid with phi = ±4, so the monitor's mean and peak skip it, and the logic bench counts over-range readings in lock from the model's TDC.

## Modulator and spread

`mash2` is a MASH 1-1 on the 24-bit fraction. A 23-bit LFSR (x^23 + x^18 + 1, fixed seed) adds one LSB of dither. The output adds -1 to +2 to the integer part of N. Its running error is read from the modulator state as carry2 - acc1, taken against the dithered N, so it stays bounded without a separate accumulator.

While the sequencer sweeps the divider edge at loop start, the output register holds a fixed word 0.25 to 1.25 above N and the modulator runs on behind it (see Loop start).

When spread is off and the fraction of N lies within 1/256 of an integer, the sequence +1, -1, -1, +1 is added to the modulus and to e_q so that the gain can still be measured. It starts and stops only where its running sum is zero.

`spread_triangle` lowers N by step = N/160000 per cycle for 800 cycles and raises it by the same amount for 800 cycles, a depth of 0.5% of N (step rounded to 24 fraction bits). It starts at the top of the triangle when the loop starts and is held at N otherwise.

The modulator takes N and the excitation flag from registers. The triangle's output register holds N less the offset. While the triangle is held it takes the selected N one edge late, so in START the modulator still runs on the previous N, and after reset the modulus keeps its reset value 16 for one edge more. While the triangle runs the register moves by the step at the same edges as the offset did, so the ramp, its quarters, the slope feed and the restart at the top keep their timing, and e_q, which the modulator forms from its own accumulators, still describes its words against the N it used. The excitation flag follows the held N and spread through a flop. `mash2` also forms the next target, c0 + e_q after the coming edge, with the held c0 as one row of a sum of registers, so no addition of c0 follows the modulator's carry chain (see the loop logic timing document).

## Lock detection

Lock is set after `lock_cycles` consecutive cycles in which the 16-cycle mean of phi is within +/-0.25 output period, the gain is settled and the DAC code is off both rails. The integrator centres the mean phase for any gain, and a loop at a rail slips slowly enough to look settled, so the mean alone is not enough (the design review, RV-9). Once locked, loss of lock is set after four consecutive cycles with phi beyond +/-0.5 period (an invalid code counts as beyond) or at once when the DAC code is at 0 or 1023. The band is chosen only by calibration, so a temperature move over the whole range after it (from -40 C to 125 C, or back) ends this way. An apply with `cal_stored` clear searches the band again. The row of an over-range reading held in lock counts as beyond but is left out of the mean, as described under Over-range readings.

Loss of reference reaches the logic as `lor_async` through two flops, so it acts only on reference edges. When the reference stops, the top module forces the `lock` pin low and the `lol` pin high from the monitor domain. Once the reference returns, the synchronised flag clears lock, sets `lol` and stops the loop. After 16 clean cycles the sequencer presets band and code again and the loop restarts with a discarded first difference, so lock returns only after a complete relock.

## Timing

Every path that starts at the TDC reading and ends at the DAC code or the accumulator must settle within one reference period (20 ns), because the DAC code leaves at the next falling edge. After the reading the code is decoded, multiplied once and summed. The coefficient, the target term, 1/g, the gain update and the lock detector take their inputs from registers. The design has one clock, 50 MHz on the falling edge of `ref_clk`. `mon_gray` and `lor_async` enter through two-flop synchronisers and are false paths up to their first flop.

`make logic-timing` (`benches/logic/logic_timing.sh`) is the short check. Its mapping, the structure that meets the period and the record of runs are given in the loop logic timing document. The table below holds the runs made before that record, with their own mapping.

The logic has not been through the project's OpenROAD flow. The earlier results below come from Yosys and OpenROAD runs outside it, with the same library and derate. Both placed runs used global placement, `repair_design` and `repair_timing`, without clock tree or routing.

| Logic | Mapping | Placement and repair | Worst setup slack | Path |
|---|---|---|---|---|
| commit 7ed72b1 | Yosys defaults, Booth multipliers, ripple-carry adders | none, unsized | -31.1 ns | ring state to accumulator |
| commit 7ed72b1 | same | placed and repaired | -15.4 ns | ring state to accumulator |
| commit c2bb0ff | Booth multipliers, Han-Carlson adders | none, unsized | -29.3 ns | sequencer state to DAC code |
| commit c2bb0ff | same | placed and repaired | -10.1 ns | ring state to accumulator |
| commit 53ddd08 | `make logic-timing`, Booth multipliers, Yosys carry-lookahead | none, unsized, unbuffered | -42.1 ns | sequencer state (`state[1]`) to `modulus[4]` |
| commit 53ddd08 | same | unplaced, buffered and sized by OpenROAD | -14.5 ns | sequencer state (`state[0]`) to `dac_code[8]` |
| commit 53ddd08 | `make logic-timing`, Booth multipliers, Sklansky adders | none, unsized, unbuffered | -36.0 ns | sequencer state (`state[2]`) to `modulus[4]` |
| commit 53ddd08 | same | unplaced, buffered and sized by OpenROAD | -13.8 ns | modulator accumulator (`modulator.acc1[2]`) to the target product (`filter.ahead_product[44]`) |
| commit 6e9a2f4 | `make logic-timing`, Booth multipliers, Sklansky adders | none, unsized, unbuffered | -31.6 ns | sequencer state (`state[2]`) to `modulus[4]` |
| commit 6e9a2f4 | same | unplaced, buffered and sized by OpenROAD | -15.0 ns | sequencer state (`state[1]`) to `dac_code[0]` |
| commit c9dac57 | `make logic-timing`, Booth multipliers, Sklansky adders | none, unsized, unbuffered | -28.7 ns | ring state (`decoder.state_q[14]`) to the accumulator (`filter.integral[0]`) |
| commit c9dac57 | same | unplaced, buffered and sized by OpenROAD | -17.3 ns | ring state (`decoder.state_q[14]`) to the accumulator (`filter.integral[0]`) |
| commit 8f84bf7 | `make logic-timing`, the flow's ABC speed script | none, unsized / unplaced repair | -2.01 / -1.88 ns | configuration flag to `canceller.target_ahead[27]` |

Before the code was split into parts, the path after the reading took about 30 ns at the slow corner, against 20 ns. Mapped to generic gates with Han-Carlson adders, it was 116 two-input gates deep (decode 54, multiplier 31, sum 25, clamp 6). The count step's product is now formed beside the ring decode, and the lowest candidate of each kind is found by a tree of selections, so after the decode only a 6-bit fine step is multiplied and summed in one carry-save tree per result. Adding latency instead is not open: half a period more widens the spread of the -3 dB point over the gain tolerance beyond the limits (see Loop filter).

## Top module

`devspread_top` joins `devspread_ctrl` with the register block (`regs`), the monitor-domain counter (`mon_counter`) and watchdog (`lor_watchdog`), and the monitor (`monitor`). Their own behaviour is described in the peripheral logic document. The configuration reaches `devspread_ctrl` from the shadow registers, so it changes only with a restart. While spread is on, N is lowered by 17/25600 (11141 in its 24 fraction bits) before it reaches `devspread_ctrl`, so that the prescaler phase walks through the quarter windows and the monitor resolves the depth (the design review, SR-3). `lock` and `lol` at the pins are forced low and high from the watchdog's `lor` without a clock, because the reference-domain flags are frozen while the reference is missing (DR-7, SR-5).

| Port | Direction | Width | Meaning |
|---|---|---|---|
| ref_clk | in | 1 | Reference clock from the receiver, logic on its falling edge |
| mon_clk | in | 1 | Prescaled oscillator, output divided by 16 |
| rst_n | in | 1 | Asynchronous reset of the reference and monitor domains, active low |
| pclk, presetn | in | 1 | APB clock and reset of the host side |
| psel, penable, pwrite | in | 1 | APB control |
| paddr | in | 8 | APB byte address |
| pwdata | in | 32 | APB write data |
| prdata | out | 32 | APB read data |
| pready, pslverr | out | 1 | APB response, `pready` always high |
| tdc_state, tdc_count, tdc_sign, tdc_over | in | 15, 5, 1, 1 | TDC readout, as on `devspread_ctrl` |
| band | out | 4 | Oscillator band |
| dac_code | out | 10 | Oscillator DAC code |
| modulus | out | 5 | Divider modulus |
| byp | out | 1 | Bias filter bypass |
| lock | out | 1 | Lock, low while `lor` is set |
| lol | out | 1 | Loss of lock, high while `lor` is set |
| lor | out | 1 | Loss of reference, a level in the `mon_clk` domain |

`make rtl-lint` lints `devspread_ctrl`, `devspread_top` and the co-simulation wrapper with `verilator --lint-only -Wall -Wno-UNUSEDSIGNAL`, and runs Yosys `hierarchy -check`, `proc` and `check -assert` through `read_slang` on `devspread_ctrl` and on `devspread_top`. The timing run maps `devspread_ctrl` alone, and its source list leaves `devspread_top` out, because `read_slang` elaborates only the modules that nothing instantiates.

## Co-simulation wrapper

`cosim/devspread_cosim.sv` wraps `devspread_ctrl` for d_cosim with one input and one output vector. It always starts from stored calibration (`cal_stored` tied high), and `restart`, `mon_gray` and `lor_async` are tied low. The d_cosim port lists the most significant bit first, so the first node of the input vector is `din[23]` and the first node of the output vector is `dout[21]`.

| Bits | Signal |
|---|---|
| din[0] | ref_clk |
| din[1] | rst_n |
| din[16:2] | s0..s14 (din[2] is s0) |
| din[21:17] | q0..q4 |
| din[22] | sign |
| din[23] | over |
| dout[9:0] | dac_code |
| dout[13:10] | band |
| dout[18:14] | modulus |
| dout[19] | byp |
| dout[20] | lock |
| dout[21] | lol |

At its first evaluation the wrapper reads `cosim_config.txt` from the working directory, one `key value` pair a line. A missing file, an unknown, missing or repeated key, a line with other than two fields, a value that is not a number, a fraction where a whole number is needed or a value out of range ends the run with `$fatal`.

| Key | Meaning | Range | Converted to |
|---|---|---|---|
| n | Mean N | 8 to 31.9 | n_target, rounded to 2^-24 |
| spread | Spread on | 0 or 1 | spread_enable |
| band | Stored band | 0 to 15 | cal_band |
| code | Stored DAC code | 0 to 1023 | cal_code |
| g | Gain preset, TDC steps per output period | 8 to 255 | cal_gain, rounded to 2^-16 |
| kdco_hz | Oscillator gain, Hz per LSB | 1 to 16e6 | cal_kdco, rounded to 1 Hz |
| c0_periods | TDC target, output periods | 0 to 15.9 | cal_c0, rounded to 2^-12 |
| lock_cycles | Lock count | 0 to 1023 | lock_cycles |
| bias_wait_cycles | Bias wait | 0 to 65535 | bias_wait_cycles |
| g_settled | Stored gain from a settled lock | 0 or 1 | cal_gain_settled |

At every falling edge of `ref_clk` the wrapper appends a row to `cosim_log.csv` and flushes it. Row k describes the TDC reading sampled at falling edge k of the run (counted from 0, reset included), that is the window opened by the reference edge just before it. The reading is decoded before edge k+1, where its row is registered, and the row is written at edge k+2, so the log ends two readings before the run.

| Column | Format |
|---|---|
| cycle | Falling edge at which the reading was sampled |
| phase | Decoded P, 0 to 959 |
| code | TDC code in raw steps, as decoded even when invalid |
| sign, over | The reading's window flags |
| e_q | Output periods, the value subtracted from this row's code |
| phi | Output periods |
| dac_code | The code computed from this row, applied at edge k+1 |
| band, modulus | Outputs set at edge k+1 |
| g | Gain in TDC steps per output period |
| lock, lol | Flags set at edge k+1 |

`make cosim` builds `build/cosim/devspread_cosim.so` from source with ngspice's `vlnggen`. The stock shim frees the Verilator context when setup returns, and the first `$fopen` then crashes ngspice, so the build places a copy of the shim with the context kept alive in the working folder, where `vlnggen` finds it first.

## Tests

`make rtl-test` runs the pytest files below. Each unit bench is an Icarus testbench in `tests/cases` driven row by row from Python. The loop cases close the RTL around a behavioural oscillator, divider and gated ring (`tests/cases/rtl_tb_loop.sv`), which is not the project's fitted model.

| Test | Checks |
|---|---|
| test_rtl_units.py | Decode of all 960 phases, of the ring bench's sequence of one ring period (30 states read in order from the TDC schematic at tt, when that file is present) and of every single misread stage at 63 phases (one step at most), signed windows, over-range re-seeding, restart, the code rebuilt from its parts over 600 random readings. MASH mean within 0.002, range -1..+2, running error, the next target equal to the next error plus c0 (0, 2.5 and 2.4 periods), high-pass shaping, excitation sequence. Triangle depth 0.5% within 0.002%, minimum at cycle 800, period 1600. Filter step response against H(z) within one code for both signs and two gains, feed ramp, rails without windup, an over-range reading of either sign entering as 4 periods when not held (a code step of about 60 in its direction), three held over-range readings leaving the code and the state unchanged and the rest following H(z) without them. Lock count, window edges at +/-0.25, loss after exactly four cycles, loss at a rail, asynchronous `lor`, lock waiting for the settled gain, no lock at a rail, a skipped over-range row keeping lock and the mean (an unskipped one clears the mean for 16 cycles), loss after four skipped rows and not after three. TDC target conversion, as in the peripheral logic document. Error delay of two cycles, a one-cycle slip, gain convergence from 20% below and above, the larger first step, the settled flag within 2% of the true gain and after one window for a good preset, gain held until settled, over-range phi. The gain row by row against a reference of the update's arithmetic: at integer N with the modulator's own excitation and a drifting phase offset of either sign, where an update on e_q and phi themselves would move g and the update on first differences keeps it within 2% of that movement, and with an over-range, discarded or loop-start row before a hidden phase step, which forms no difference |
| test_rtl_loop.py | Twelve loop cases lock and hold with the checks below, and an oscillator of the wrong sign fails. In one, an over-range reading forced 300 cycles after lock leaves the DAC code unchanged and lock set, and one forced in pull-in moves the code by 40 to 75 codes (57 with the bench's Kdco), which fails with the hold tied low. The planted fault (`tests/cases/rtl_fault_error_delay.patch`, e_q one cycle early) is the configuration's logic `[[fault]]`, which signoff plants and judges itself. The logic bench's load-edge check (`benches/logic/logic_load_check.sv`, driven by `tests/cases/rtl_tb_load_check.sv`) flags a word change 0.7 ns before or after a rising divider edge but not 1.5 ns away, ignores a falling edge and flags an unknown word |
| test_rtl_ports.py | `cal_fail` after the search and gain counts when every band and code give the same count (none before), a restart taking 41 edges to the loop as after reset, the four triangle quarters, `ref_toggle`, `mon_increment` at two and three mon_clk edges a cycle, a new N held until a restart that waits 700 cycles for the triangle's top, `lor_async` acting on the third edge |
| test_rtl_sequencer.py | Calibration of `devspread_ctrl` with `mon_counter` against a synthetic oscillator whose frequency is linear in band and code (mid-code 1.6 GHz less 60 MHz a band, 200 kHz per LSB), a divider that counts the word present at each rising edge and the project's TDC model: at N 24, 16 and 31.9 the band nearest at mid-code, the code within 16 LSB (one 256-cycle count) of the true code, Kdco within 3%, the gain preset 667/N, both quotients ready at falling edge 874 after release without a bias wait, and `lol` held throughout. A target below every band, above every band and a DAC whose frequency falls with the code end in `cal_fail` with the loop stopped. The loop start at N 24 from eight divider phases across the reference period, at N 16, 23.5 and 20.37, and with a 45 ps step and a 4 ns over-range time: the held word (whole part of N plus one, or plus two from a fraction of 0.75, limited to 31) through the sweep and for 31.9, the loop started within one sweep of the quotients on a reading in range with the reference first, a window of at most three sweep steps, no word change within 1 ns of a rising divider edge, and the modulator's error and its later words equal to those of a copy without the hold. A copy whose held word lies one period below N, made in the test, times out in ALIGN after 256 cycles and fails those checks. At N 24 with a 30 and a 45 ps step the measured gain is loaded and lies within 1.5% of 20 ns over the step and N. The step gauge alone (`tests/cases/rtl_tb_step_gauge.sv`) between the TDC model and `tdc_decode`, with divider edges a fixed sweep apart: the gain within 1.5% of the true one at N 24 and 16 for steps of 18.8 to 45 ps and over-range times of 4 and 8 ns, half the gain within 1% for a doubled step, the same gain within 1% for a sweep of 1.2 instead of 0.833 ns (an oscillator 1.5% slow), the same result when one reading while it waits for the next run has the wrong sign or is over range with a code that would move the gain by a tenth or more (and no result when the same code comes in range, which shows the reading reaches it), and no result without samples or with a sweep that runs backwards |
| test_rtl_timing.py | `benches/logic/logic_timing.sh` on a small design: a half-period path judged against 10 ns, a period change moving the slack by half as much, a missing source or library failing without a figure. On `devspread_ctrl`, no combinational path from the configuration flag into the modulator, found when the modulator is fed from the selected N and failing without a source |
| test_rtl_cosim.py | `make cosim` (into the folder named by `BUILD`), the d_cosim deck (`tests/cases/rtl_cosim_deck.spice`) with a frozen reading that moves once, the order of every input and output bit, the row of the moved reading, the start of the loop, the bias wait, the modulus mean, and eight bad configurations that must end the run |

The loop cases run 2000 cycles (2400 with spread) from reset with a 20-cycle bias wait, the stored code 10 LSB below the locking code and a lock count of 64. The checks are lock before cycle 1500, no loss of lock or rail after it, the rms cancelled error (reading less e_q times the output period) under one TDC step over the last 512 cycles, phi under 0.1 period rms, g within 5% of the true value and, with spread, a frequency depth of 0.45 to 0.55%. The figures below come from that behavioural bench, not from the model or from transistors.

| Case | Lock cycle | Final g error | Cancelled error rms | Depth |
|---|---|---|---|---|
| N 24, 30 ps step | 522 | +0.20% | 12.6 ps | |
| N 20.37 | 219 | -0.27% | 12.3 ps | |
| N 24, spread | 203 | +0.07% | 12.9 ps | 0.500% |
| N 15.93, spread, 45 ps step | 219 | +0.40% | 19.7 ps | 0.502% |
| N 16, 20 ps step | 334 | +0.12% | 7.6 ps | |
| N 23.37, g preset 25% low | 456 | -0.21% | 12.1 ps | |
| N 24, spread, g preset 30% high | 475 | +0.34% | 13.0 ps | 0.500% |
| Kdco stored 20% low | 318 | +0.17% | 13.7 ps | |
| Kdco stored 25% high | 407 | +0.02% | 14.3 ps | |
| Start 9.5 ns late, code 30 LSB low | 307 | +0.06% | 14.3 ps | |
| Reference stopped for 5 us at cycle 700 | 522, then 292 after the return | +0.10% | 14.8 ps | |
| N 16, spread, over-range readings forced at cycle 80 and 300 cycles after lock | 273 | +0.15% | 15.2 ps | 0.500% |

The lock cycle counts from the start of the run and includes five cycles of reset and the 42 cycles of the start sequence. Lock now waits for the settled gain, so at integer N, where the gain is measured only through the excitation sequence, it comes later than with spread or a fractional N. In the case with the reference stopped, `lor_async` is raised 0.5 us into the stop and released one cycle after the reference returns. Lock falls within the first cycles after the return, once the synchronised flag has stopped the loop, and the relock count includes the 16-cycle wait.

## Model and logic bench

`pll_model` wraps `devspread_top` with the real-number oscillator, divider and TDC. It keeps its configuration ports (N, spread, stored calibration, lock count and bias wait) and writes them into the registers over APB, with `pclk` at 100 MHz (`+pclk_half_ps` changes it). The writes start 5 ns into the run, while `rst_n` is still held, and end with an apply, which lands a few reference cycles after the release. A rising `restart` writes and applies the ports again. A bench can also call the model's tasks `apb_write(address, data)` and `apb_read(address, data)`, which share the bus with the configuration writes. The stored gain's settled bit is the model variable `cal_gain_settled` (0 unless a bench sets it).

| Port | Direction | Meaning |
|---|---|---|
| tdc_target_ps | in | TDC target in ps, written to TDC_TARGET |
| lor | out | Loss of reference at the top's pin |
| cal_fail | out | Calibration failed |

The other ports are unchanged. The model's internal rows (`debug_*`, `result_*`, `running`, `spread_active`) are taken from `devspread_ctrl` inside the top, so the checks and the trace keep their meaning.

The oscillator and divider models work in the phase domain. The oscillator's phase in cycles is

    phase(t) = anchor_phase + f(band, code) (1 + supply_shift) (t - anchor_ps)

with a rising edge at every whole cycle. A change of band, code or `supply_shift` closes the present segment and starts a new one at the same phase, so a supply drift is integrated like a control change. The divider schedules only the edges that act: the end of each division at edge k + held, the fall of its output half a division later, and each toggle of the ÷16 prescaler at every eighth edge, each delayed by the fitted retiming delay. An edge's time comes from the phase, so no half period is summed and the clock of the ring is never simulated. `pll_model` counts oscillator edges at the reference and divider edges from the phase (`edges_at`, `last_edge_ps`). A bench sets the count of the division under way with `count_periods` and holds the prescaler back with `hold_prescaler`. On a 400 ns run with ten code steps and eight moduli, the divider and prescaler edges equal those of the former edge model, which toggled its output every half period, to 0.1 fs (`tests/test_model_blocks.py`, which keeps that model in `tests/cases/` for the comparison).

The model bench (`benches/model/model.py`) runs the same model in Verilator, built once with the project (`make model-binary`, part of `make deps`). Verilator is two-state, so unknown outputs are checked only by the logic bench and the reset test in Icarus. The monitor's depth window of 256 triangles (8.2 ms, 410,000 reference cycles) took 10.2 to 11.9 CPU seconds a case in Verilator (model bench of the signoff run of `.ci/run` at commit f86c854). Icarus runs the same model and RTL at about 460 reference cycles a CPU second (logic bench case `stored_1200` on the phase-domain model of commit 14ecc03, 45 us in 4.9 s), which would put a depth case near 15 minutes.

The self-checking logic bench (`benches/logic/logic.sh`, `benches/logic/logic_bench.sv`) runs each case on the model with its default oscillator table, a 30 ps TDC step and a TDC target of 1900 ps unless a case says otherwise, prints pass or FAIL for each, and counts failures. `logic.sh` gives the cases whose names end in `_ff` the model's `+tdc_over_ns=4.0`, and those cases stop the run without it. The cases below are new or changed with the sequencer, the top, the over-range hold and the loop start. The figures are from the model, in `benches/logic/logic.sh` on commit 367ab35 with the TDC target as a time and the over-range hold, which passed every case (`failures = 0`, `reset_unknowns = 0`, 6.88 CPU minutes with other runs on the machine). With the former target of 2.0 ns (logic bench of the signoff run of `.ci/run` at commit f86c854) the lock times differed by up to 1.3 us either way, such as 29.54 against 28.26 us for `search_1200_tdc_45ps` and 24.82 against 23.54 us for `search_800`. The figures in the table come from `benches/logic/logic.sh` on the tree of the commit that put the gain update on first differences, after the step gauge, which passed all 51 cases (`failures = 0`, `reset_unknowns = 0`, `cpu_minutes = 4.95`), and the figures in parentheses from the tree of the commit that added the loop start. The sixteen loop-start cases take about 3 CPU minutes of the bench, since each runs 50 us of the model from reset in about 11 CPU seconds. Over the loop-start cases the lock time now spreads by 0.6 us at 1.2 GHz and 0.8 us at 0.8 GHz, against 0.5 and 1.7 us when the pull-in's offset tail still drove the gain away from its preset.

| Case | Set-up | Checks | Result |
|---|---|---|---|
| search_1200 | Calibration from reset, N 24, spread on | Lock within 30 us of release and held, band nearest the target at mid-code, measured Kdco within 10% of the table's chord | Band 5, code 532 (table 533), Kdco +0.05%, lock at 22.44 us (22.92 us) |
| search_800 | As above, N 16 | As above | Band 10, code 473 (table 475), Kdco -0.09%, lock at 22.84 us (23.10 us) |
| search_1200_tdc_45ps | As search_1200 with a 45 ps TDC step, so the gain preset of 667/N is 50% high | As search_1200 | Lock at 22.46 us (25.10 us) |
| search_1200_tdc_20ps | As search_1200 with a 20 ps TDC step, so the gain preset of 667/N is 33% low | As search_1200 | Lock at 22.50 us (25.56 us) |
| kdco_counts_low | As search_800, the count at 128 raised and the count at 896 lowered by one each | As above | Kdco -2.95%, lock at 22.84 us (23.06 us) |
| kdco_counts_high | As search_800, the two counts moved one each the other way | As above | Kdco +2.76%, lock at 22.86 us (23.12 us) |
| calibration_outside_bands | Calibration with every band slowed to 0.55 of the table (fastest 1.13 GHz), N 24 | `cal_fail` set, `lol` high on every cycle, lock never, STATUS read over APB shows `cal_fail` and `lol` without lock | Pass, STATUS 0x0000000a |
| reference_stop_1200 | Stored calibration, N 24, spread on, reference stopped from 20 to 25 us | Lock cleared within 0.5 us, `lor` within 16 `mon_clk` edges of the last reference toggle, STATUS read over APB during the stop, lock low until the loop has run `lock_cycles` cycles after the return, lock back within 30 us | `lor` after 16 edges, STATUS 0x00000016 read in 25 ns, lock back 5.12 us after the return |
| reference_stop_800 | As above, N 16 | As above | `lor` after 16 edges, STATUS 0x00000016 read in 25 ns, lock back 4.84 us after the return |
| spread_800 | Stored calibration, N 16, spread on | Lock held, modulus crossing 15/16 | Pass, lock at 6.14 us |
| spread_800_ff | As spread_800 with the ff TDC step of 18.8 ps (tdc bench, schematic) and the over-range timer at 4.0 ns, run to 60 us. The oscillator keeps the default table, since the bench has no ff fits | Lock held, at least 2000 cycles in lock, no over-range reading in lock | Lock at 6.12 us, 2694 cycles in lock, no over-range reading, longest window in lock 3.120 ns |
| spread_800_ff_late_target | As spread_800_ff with the target at 2900 ps | Lock held, at least 2000 cycles in lock, at least one over-range reading in lock, and the DAC code unchanged at the edge that acts on each | Lock at 5.94 us, 2703 cycles in lock, 21 over-range readings in lock, each held, longest window 4.125 ns |
| acquisition_0 to acquisition_15 | Stored calibration, N 24, spread on, 16 initial divider phases across a division | Lock held | Pass, lock at 5.76 to 7.16 us |
| loop_start_1200_0 to loop_start_1200_7 | As search_1200, the divider moved to 0, 3, 6 ... 21 of its 25 periods when the sweep starts, which puts its edge 2.5 to 10.0 ns before or 0.8 to 8.3 ns after the reference edge when the quotients are ready | As search_1200, the reading in range with the reference first when the loop starts, the divider edge at most 4.5 periods behind the reference edge, and no word change from 1 ns before to 1 ns after a rising divider edge from the first held word to the end of the run | Pass, loop started 1 to 24 cycles after the quotients with the divider edge 1.62 to 2.30 ns (1.95 to 2.75 periods) behind, nearest word change 6.10 ns from a load, lock at 22.40 to 22.98 us (22.48 to 23.02 us) |
| loop_start_800_0 to loop_start_800_7 | As above at N 16, the divider moved by 2 of its 17 periods a case | As above | Pass, loop started 1 to 16 cycles after the quotients with the divider edge 2.54 to 2.99 ns (2.04 to 2.39 periods) behind, nearest word change 4.58 ns from a load, lock at 22.06 to 22.86 us (22.78 to 24.52 us) |

The Icarus reset test (`benches/logic/logic_reset.sv`) checks every output of `devspread_ctrl` and every output of `devspread_top` and of each module inside it (sequencer flags and results, `mon_counter`, `lor_watchdog`, `monitor`, `regs`) for unknown values on every clock edge: with all clocks running through a release and a calibration that fails on a flat `mon_clk`, with every clock held low and held high, and with `ref_clk` held still while `mon_clk` and `pclk` run, where `lor` must rise and the pins must show `lol` without lock. The release of the top is swept across a falling edge in 50 ps steps over plus and minus 1 ns, and the bias wait must end at falling edge 104 every time (the registers' bias wait of 100 cycles, the synchroniser and START). The end of the wait is read from the sequencer, because `byp` now stays high through the search. The run above counted no unknown output and no late start.
