Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and again in a second
reading of the plan and the specification. Each fault below was shown with a failing case worked
through on paper. The table keeps the failing case, its severity, the fix adopted, and the test or run
that covers it. A cover marked *to come* belongs to a part that is not built yet, and its row stands
on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR-1
     - The logic writes the modulus about 10 ns into a 20 ns division cycle, after the later 2/3 cells
       and the extension gates have read their bits. At 0.8 GHz with spread the word crosses 15/16 and the
       chain changes length mid-cycle.
     - high
     - A holding register in ``div_retime``, loaded by the divider's own output pulse, so every bit
       changes at the start of a cycle. The cancellation path is delayed two cycles to match.
     - Divider bench across 15/16, 19/20, 23/24, 14/17 and 22/26 with the word from a kit flop on the
       falling edge of 50 MHz; logic bench case at 0.8 GHz with spread; loop transistor run counts every
       modulus.
   * - DR-2
     - With zeta 1.2 and fn 0.38 MHz, the discrete loop with its 8 MHz pole and 1.5 to 2 periods of delay
       has its -3 dB point at 1.31 to 1.43 MHz.
     - high
     - Loop designed in discrete time: fn 0.30 MHz, zeta 1.1, Kf 58, pole at 8.1 MHz (a = 23/64).
     - Model bench (``benches/model/model.py``) bw_mhz and peaking_db, worst of 0.8 and 1.2 GHz with spread and
       N = 24 without, in the signoff run of ``.ci/run`` at commit f86c854 (model fitted on schematic block runs): 0.930,
       0.881 and 0.936 MHz and 1.55, 1.56 and 1.50 dB at tt, ss and ff. ``make model-response`` on the
       default table at commit 8f84bf7: 0.751, 0.948 and 1.236 MHz at loop-gain errors of -20%, 0 and
       +25% (see RV-8).
   * - DR-3
     - Oscillator gain from 64-cycle counts of the divide-by-16 clock at codes 256 and 768 is off by up to
       31%, which moves the bandwidth from 0.74 to 1.5 MHz.
     - high
     - Two counts of 256 cycles at codes 128 and 896.
     - Logic bench cases ``kdco_counts_low`` and ``kdco_counts_high`` through the model: each 256-cycle
       count one off gives Kdco -2.95% and +2.76% of the chord at 0.8 GHz; ``tests/test_rtl_sequencer.py``.
   * - DR-4
     - The loop follows the triangle with a 90 ps error, and with a 45 ps TDC step samples leave a
       +/-0.1 period window in 7% of cycles, so 128 clean cycles take milliseconds.
     - high
     - Triangle slope fed forward into the integrator through the measured gain; lock judged on the
       16-cycle mean of phi within +/-0.25 period.
     - Logic bench case with a 45 ps step and spread on; loop settling run with spread on; model bench
       lock_us with spread on, from reset with the band search, 27.98, 27.06 and 28.86 us at tt, ss and ff
       (signoff run of ``.ci/run`` at commit f86c854, model fitted on schematic block runs).
   * - DR-5
     - With spread on the MASH moves the divider edge by up to one output period, so a correct loop fails a
       +/-100 ps test of the raw time error.
     - high
     - Lock and agreement judged on the cancelled error, the time error less e_q times the output period.
     - ``tests/test_measure_lock.py`` (1 with the subtraction, 0 without, factor 2 and swapped sign
       caught); loop bench settling runs at tt, ss and ff in the signoff run of ``.ci/run`` at commit f86c854 (locked,
       cancelled error within -46.8 and +46.1 ps of its mean over the last 32 cycles at tt, the widest of
       the three corners).
   * - DR-6
     - At 0.8 GHz the prescaled clock is coherent with the reference, so a watchdog sampling ref_clk raises
       loss of reference while the reference is present.
     - high
     - The watchdog watches a reference-domain toggle flop.
     - Watchdog unit bench (``tests/test_rtl_periph.py``): lor low for 1 ms at exactly 50 MHz at four
       phases against the reference and at 45, 50.5 and 140 MHz, set 19 mon_clk edges after the
       reference stops, and a watchdog fed with ref_clk itself fails. In ``devspread_top`` the logic
       bench's ``reference_stop`` cases see lor 16 mon_clk edges after the last toggle (quiet count 13).
   * - DR-7
     - When the reference stops, lock stays asserted and the registers cannot be read.
     - medium
     - Lock cleared and loss of lock set from the monitor domain; registers on the APB clock; relock from
       stored calibration after 16 clean cycles.
     - ``devspread_top`` forces lock and lol at the pins from lor. Logic bench cases
       ``reference_stop_800`` and ``reference_stop_1200`` (reference stopped 5 us) read the status over
       APB during the stop and relock 6.56 and 5.10 us after the return (model); register block read with
       ``ref_clk`` held still (``tests/test_rtl_periph.py``); Icarus reset test with ``ref_clk`` held.
   * - DR-8
     - A 15 ns window is read 5 ns before the ring stops, mid-carry, and becomes the base of the next
       difference.
     - medium
     - Over-range stops the ring at once; ``tdc_decode`` re-seeds after an over-range cycle.
     - TDC bench with 9, 12 and 15 ns windows followed by a 2 ns window; decode unit test of re-seeding.
   * - DR-9
     - A 32-cycle band search can leave the band's bottom 1.6% below the target, so the down-spread runs the
       DAC to code 0.
     - medium
     - A last step compares the chosen band and its neighbour over 64 cycles.
     - Sequencer's 64-cycle band-and-neighbour step; logic bench cases ``search_800`` and
       ``search_1200`` choose the nearest band (model, default table). A sweep of the target across band
       boundaries has not been run (``band_search``).
   * - DR-10
     - At ss the kit's cells are 1.45 to 1.5 times slower than tt, so a ring meeting 35 ps at tt steps
       51 to 54 ps at ss.
     - high
     - Gated ring designed at ss, about 30 ps at tt.
     - TDC bench step_ps at ss.
   * - DR-11
     - The beta multiplier's current noise reaches the ring unfiltered, and a negative-TC resistor makes the
       slow corner run fast.
     - high
     - Resistor chosen for the current's corner behaviour; vbp filtered by 2 MOhm and 30 pF returned to
       vdd, bypassed during the bias wait.
     - Oscillator bench at ss and ff; noise bench (*to come*).
   * - DR-12
     - The whole loop on transistors is hundreds of thousands of steps, 20 to 55 minutes a corner.
     - medium
     - Speed measured first; the two-run form where the full run does not fit 30 minutes a corner.
     - Measured by the loop bench in the signoff run of ``.ci/run`` at commit f86c854, schematic, one core a corner: the
       transistor run took 7.34, 6.90 and 7.79 minutes at tt, ss and ff at about 42 steps a second (KLU,
       trtol 7), so the full 3 us run would take 76 to 85 minutes. The bench uses the two-run form,
       prints its steps per second, the estimate of the full run and its CPU minutes (16.1, 14.9 and
       19.1), and locks at every corner.

A second reading of the plan and the specification found five more faults, each worked through on
paper and not simulated. Each held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - SR-1
     - The DAC spans +/-10% about mid-code. After a band search that leaves the target 6.5% from mid-code
       and 0.5% of spread, about 3% is left for drift, while a supply falling slowly from 1.80 V to 1.71 V
       slows the ring by up to 5.7%. The DAC reaches its rail and lock is lost, and nothing returns to the
       band search.
     - high
     - The DAC spans +/-20% of the mid-code current (1.6 to 2.4 mA at tt), enough for half a band step, the
       spread and a 5% supply fall after the band choice. A temperature move over the whole range after
       calibration (from -40 C to 125 C, or back) fails: the code reaches a rail and ``lol`` rises.
     - Own row ``drift_hold``: 1 at tt, ss and ff in the signoff run of ``.ci/run`` at commit f86c854 (model bench, fitted
       supply shift over a 100 us ramp, model fitted on schematic block runs). At ss and ff the case falls
       5% from the corner's own supply (own row ``drift_hold_supply``).
   * - SR-2
     - At integer N with spread off the MASH fraction is zero, e_q stays near zero and the LMS gain never
       leaves its preset, so at ss the loop gain is 0.67 of nominal and the bandwidth falls below 0.75 MHz.
     - high
     - While the fraction cannot excite the LMS, the zero-mean modulus sequence +1, -1, -1, +1 is added
       and included in e_q.
     - Logic bench cases ``integer_24`` and ``integer_24_low`` (gain preset 30% high and low); model
       bench case at N = 24 without spread (own row ``integer_n_bandwidth``): 0.969, 0.956 and 0.967 MHz
       at tt, ss and ff in the signoff run of ``.ci/run`` at commit f86c854, model fitted on schematic block runs.
   * - SR-3
     - At 1.2 GHz one triangle holds exactly 2394 prescaled periods, so the prescaler phase at each
       quarter boundary repeats and the depth reads 0.67% or 0.33% instead of 0.50%, however many
       triangles are averaged.
     - medium
     - While spread is on, mean N is lowered by 17/25600 so the prescaler phase walks through 17 whole
       counts in 256 triangles; depth rows judged at 1.2 GHz too.
     - Monitor unit bench: 0.49936% at 1.2 GHz with the offset and 0.33361% without it, from a synthetic
       triangle; the N offset is applied in ``devspread_top``. Own row ``depth_at_1200``: the model bench reads the
       monitor's first window of 256 triangles through the registers, 0.4994, 0.4994 and 0.5026% at
       1.2 GHz at tt, ss and ff in the signoff run of ``.ci/run`` at commit f86c854 (model fitted on schematic block runs).
   * - SR-4
     - agree_pct divides the rms difference by the 400 ps step, but the response itself has an rms of only
       about 25% of the step over 2 us, so a model with twice the loop gain passes the 20% row.
     - high
     - The rms difference is divided by the rms of the transistor response over the same 2 us.
     - ``tests/test_measure_lock.py``: a doubled loop gain reads 42% and 57% in the two argument orders.
       The loop bench's ``agree_pct`` at tt, ss and ff; ``tests/test_loopbench_measure.py`` (the model
       run against itself under 1%, against a doubled TDC step over 20%).
   * - SR-5
     - When a lost reference returns, the frozen lock register shows 1 until lock_detect or a synchronised
       flag clears it, up to 40 ns, while the loop is unlocked.
     - medium
     - Loss of reference clears lock and sets loss of lock without a clock, so only a completed relock
       raises lock again.
     - ``tests/test_rtl_units.py`` (asynchronous ``lor``); logic bench case with the reference stopped;
       logic bench cases ``reference_stop_800`` and ``reference_stop_1200``: lock is raised again only
       after a complete relock (model).

The first landing was read again as a design review of the netlists, the logic, the model, the benches,
the pending list and one clean-clone CI run. Its twelve findings, each checked before it was recorded,
are below. Where a fix is not complete, its row stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - RV-1
     - CI took 107 of its 120 minutes with the closed loop at tt only. The transistor deck's operating
       point failed every stepping method and fell back to the transient operating point, and the loop
       bench ran an alignment rerun and four ngspice processes in one job.
     - high
     - KLU in every transient deck and trtol kept at 7 with XSPICE devices. The loop bench runs one
       ngspice process at a time, continues one transistor run instead of rerunning the alignment, stops
       the settling run 36 cycles after the lock flag, fits the oscillator in three runs (bands stepped in
       one run, codes altered between operating points in another) and clocks the start sequence at
       2 GHz. Initial conditions on the ring's level restorer and the TDC counter's bits let the whole
       deck's operating point converge at ss. The transistor run takes the fits' 16 ps maximum step. The
       oscillator bench seeds its runs from held-ring operating points without the band lines, starts
       each code 1023 run from iring's running level, counts one whole prescaler period at each band top
       and carries the loads only at code 1023; the divider bench starts from power-up and writes each
       DR-1 pair once up and once down in 21 words; the tdc bench paces its step while the ring runs and
       takes 1 ns steps in the rest of the hold. The tests run a file a process, eight at once.
     - Every bench prints ``cpu_minutes``; the README's table carries them from the signoff run of
       ``.ci/run`` at commit f86c854. The loop runs at tt, ss and ff. That run took 21.1 minutes of wall time on 8 cores and
       122 CPU minutes of benches.
   * - RV-2
     - The spectrum code read an ideal first-order shaper at 18.0 +/- 2.3 dB/decade from 256 readings.
     - high
     - First-order shaped plus white error fitted to the whole spectrum; the figure is the fitted
       spectrum's slope from fs/32 to fs/4 per decade of abs(1 - 1/z).
     - ``tests/test_measure_spectrum.py`` over 20 seeds: held ring 19.80 +/- 0.33, first difference of
       white error 19.82 +/- 0.30, white error 0.33 +/- 0.41, shaper plus 0.1 step of white error at most
       15.65. The window's stop delay depended on the window length through the phase XOR's slow
       tail, and a buf_4 after the XOR removed it: the tdc bench reads 16.24, 18.49 and 13.15 at tt, ss
       and ff in the signoff run of ``.ci/run`` at commit f86c854 (schematic), so tt and ff still read below 17
       (``tdc_shaping`` on the pending list).
   * - RV-3
     - Inner-node charge dumped at each restart gives unshaped error that varies with the stop phase.
     - high
     - A deck that stops and restarts the ring at several stop phases against a free-running copy.
       Split switch stacks met the capacitance ratio but slowed the step by 8 to 10% with no gain and were
       not kept.
     - ``make tdc-restart``: 0.011 to 0.013 steps rms at tt, ss and ff (schematic) against 0.05;
       ``make tdc-nodes``: ratios 0.43 and 0.26 against a tenth (own row ``gro_inner_nodes``).
   * - RV-4
     - The schematic step at ss leaves too little margin for extraction.
     - high
     - The ring is sized on its extracted netlist when it is drawn.
     - TDC bench at ss on the extracted ring (*to come*, ``gro_layout``).
   * - RV-5
     - en_b and en have different edge rates, so start and stop skews differ by about 6 ps at ss.
     - medium
     - The en and en_b drivers and the stages that feed them matched at the switch thresholds.
     - The tdc bench's ``enable_skew_ps``: 1.42 ps at tt, 4.16 at ss, 3.14 at ff in the signoff run of
       ``.ci/run`` at commit f86c854 (schematic), unmet at ss and ff (own row ``tdc_enable_skew``).
   * - RV-6
     - The logic and the counter decide at different thresholds whether s0 rose.
     - medium
     - The logic reads s0 from the counter's restored clock; r0 keeps the load of every other node.
     - One ring period at tt re-simulated (``make tdc-sequence``) gives the committed state order; loop
       bench counts and readings.
   * - RV-7
     - A reset release split across a falling edge loses the division start pulse and the loop waits in
       BIAS for ever.
     - high
     - Two-flop reset synchronisers in every clock domain; divisions held in load through START.
     - Icarus reset test sweeping the release across a falling edge from -1 to +1 ns in 50 ps steps
       (``benches/logic/logic_reset.sv``), with ``ref_clk`` held still too, and the top's release (bypass
       released at the same edge every time).
   * - RV-8
     - With the latency as built the -3 dB point leaves 1.25 MHz at +16% of loop gain, and the
       reading-to-DAC path does not fit 20 ns at ss.
     - high
     - Filter pole at 16.5 MHz (a = 8/64), Kf 48, K2 numerator 83000; the count's product formed during
       the decode.
     - ``make model-response``: 0.751, 0.948 and 1.236 MHz and at most 1.71 dB at loop-gain errors of
       -20%, 0 and +25% (model, default table, commit 8f84bf7). ``make logic-timing`` at 8f84bf7:
       -2.01 ns unsized and -1.88 ns after repair at ss, still open (``setup_slack`` on the pending list).
   * - RV-9
     - Lock is asserted before the cancellation gain settles, and at a DAC rail.
     - medium
     - Lock needs the gain settled and the code off its rails; the first 256 updates take a four times
       larger step. A stored gain read from a settled lock starts settled.
     - ``tests/test_rtl_units.py``; logic bench case ``integer_24_low`` passes; loop bench settling runs.
   * - RV-10
     - Host writes can tear n_target and cal_code, spread can be cleared at the triangle's bottom, and
       the logic has no ports for the monitor, the watchdog or a restart.
     - medium
     - Configuration taken only in START, restart at the triangle's top, lor through two flops,
       ``cal_fail`` and the missing ports; a register block with shadow registers and a four-phase
       handshake.
     - ``tests/test_rtl_ports.py``; ``tests/test_rtl_periph.py`` (register bench at pclk 33.3 MHz,
       7 ns and 140 ns), joined in ``rtl/devspread_top.sv``.
   * - RV-11
     - The 511/512 carry moves 31 to 61 fC, about one TDC step of phase.
     - medium
     - Equal driver load and delay in every bit (one gate driver per 32 units, dummies), input stage and
       output-path inverter skewed to match the two directions, 12 pF on the dump node.
     - The dac bench's ``carry_fc``: 3.75, 4.11 and 5.87 fC at tt, ss and ff without mismatch, 3.5 to
       12.8 fC over 8 samples at tt (signoff sim, schematic); ``tests/test_dac_carry.py``.
   * - RV-12
     - README figures credited to the wrong runs, false pending reasons, loop measurements without
       tests.
     - medium
     - Figures from the signoff run of the committed tree, reasons rewritten, tests with known answers.
     - ``tests/test_loopbench_measure.py``: the TDC fit's readings on known ring traces (factor of 2,
       wrong sign and missing edge caught), the oscillator fit, segment frequencies, the loop log.

The fourth landing was read as a design review of the TDC, counter and window netlists, the logic, the
model and its bench, the loop bench's transistor run, the pending list and the records, with one
clean-clone CI run. The plan's changes for its findings were read again, which added CR-1 to CR-5. A
cover marked *to come* names the pending row that stands for it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - RV-13
     - At ff, 125 C and 1.71 V a held ring node leaks 0.27 to 0.30 uA through its off switch and moves
       about 0.3 V between stop and restart, so the next window can start from another state than the
       one read.
     - high
     - High-vt supply switches, both switches in two fingers with the drain shared on the output, and
       the inputs sized again, chosen by the drift at ff-hot against the step at ss (CR-1).
     - Own rows ``crossing_hold_drift_ff_hot`` and ``crossing_hold_drift_ss_cold`` (tdc crossing bench
       in the signoff run of ``.ci/run`` at commit 729adb3, schematic). A hold deck of the ring alone
       at ff, 125 C, 1.71 V moved no node by more than 6.5 mV, against 308 mV before; free-running step
       32.20 ps at ss (failure note on the held ring's leak, schematic).
   * - RV-14
     - A TSPC counter bit whose clock stays high through one to three holds leaves a dynamic node
       floating, and at ff-hot the count changes during a hold.
     - high
     - Keepers on both dynamic nodes of every bit (CR-2).
     - ``make tdc-counter-hold`` (clock parked 60 ns high and low with every bit in both states, five
       corners, schematic): no count change, against 330 at ff-hot before. Own rows
       ``crossing_count_ff_hot`` and ``crossing_count_ss_cold`` (tdc crossing bench in the signoff run
       of ``.ci/run`` at commit 729adb3).
   * - RV-15
     - At ss and -40 C the longest over-range window ends at 8.52 ns, after the earliest read at 45%
       duty, and en_b rises 32.8 ps before en falls.
     - medium
     - A timer that ends every window before the read, a 45% duty case, mirror-image enable drivers,
       the TDC target set as a time (CR-3).
     - Own rows ``crossing_window_end_ss_cold`` and ``crossing_read_margin_ss_cold`` (tdc crossing bench
       with a 45% duty reference in the signoff run of ``.ci/run`` at commit 729adb3, schematic). The
       enable skew stays on the pending list (own row ``tdc_enable_skew``).
   * - RV-16
     - The transistor run's sign check follows the logic's own reading, and at ss and ff the readings
       after the step hold 0.19 to 0.21 period of drift.
     - high
     - Drift before the step under one TDC step a cycle, the step read at its size, the oscillator's own
       period moving the right way.
     - ``tests/test_loopbench_measure.py`` (a run that drifts while it moves the code the right way
       fails, a step of the wrong sign fails, the trend before the step removed from the period after
       it). Loop bench in the signoff run of ``.ci/run`` at commit a462f70 (schematic): drift before the step 0.93, -4.89 and 1.05 ps a cycle at
       tt, ss and ff, the step read as -0.4937, -0.5344 and -0.4752 output period against -0.48 within one TDC
       step, the period lengthened by 1378, 719 and 940 fs after it. The step read misses at ss, so
       ``lock`` is on the pending list with that figure. The earlier drift came from the bypass open at
       the operating point and from a stored code left down the triangle (failure note on the stored
       code and the triangle); the fit's frequency at the stored code now lies within 0.02% of
       the transistor run's.
   * - RV-17
     - The phase at loop start can lie anywhere within the reference period, and pull-in from the worst
       phase takes up to 2.8 us against 1.7 us of margin.
     - high
     - After a search the divider counts a held word above N, so its edge sweeps to the reference
       edge while the modulator, the dither and the e_q delay line run on behind it; the loop and the
       modulator's word start on the edge after the first reading in range with the reference first.
       No word changes while the divider edge passes a load edge. The lock-time cases sweep the
       reference over its period (CR-4).
     - ``tests/test_rtl_sequencer.py`` (eight divider phases at N 24, N 16, 23.5 and 20.37, a 45 ps
       step, a held word below N that must time out and fail). Logic bench cases ``loop_start_1200_0``
       to ``loop_start_800_7`` (model, ``benches/logic/logic.sh`` on the tree of commit d0cb2e7): the
       loop started with the divider edge 1.62 to 2.99 ns behind the reference edge, no word change
       within 4.69 ns of a load edge, lock at 22.48 to 24.52 us. Model bench, 128 starts over 16
       reference delays and four oscillator phases at 0.8 and 1.2 GHz (``signoff sim`` at each corner
       on the tree of commit 53e0eaa, model fitted on schematic block runs): slowest lock 27.38, 28.04
       and 27.73 us at tt, ss and ff.
   * - RV-18
     - With errors of +0.6, +0.6, -0.6, -0.6 periods the lock detector raises lock, or keeps it, while
       every sample lies beyond half a period.
     - medium
     - Lock falls on the fourth sample in a row beyond half a period whatever the count when it rose,
       and rises only after as many samples in a row inside half a period as it needs cycles.
     - ``tests/test_rtl_units.py`` (Icarus, the lock detector alone): the RV-18 sequence begun before
       the rise never raises lock, begun after it drops lock at its fourth sample for good, and lock
       returns 63 cycles after the errors end.
   * - RV-19
     - Bandwidth figures come from tone runs whose model assertion fires, from the table's chord instead
       of the sequencer's count, and with an 8 ns over-range time.
     - medium
     - Tones scaled under 0.3 period, any assertion fails its case, calibration by the sequencer, the
       over-range time from the tdc bench.
     - ``tests/test_model_bench_fit.py`` (a missing, repeated or garbled assertion count fails, a
       firing assertion fails a lock run and a tone case, tone amplitudes, the peak error of a known
       trace, the worst start in both orders, the timer's windows). Model bench at each corner
       (``signoff sim`` on the tree of commit 53e0eaa, model fitted on schematic block runs): every run
       printed 0 assertions, tone errors at most 0.21 period, calibration from reset at four starts,
       over-range time 5.32, 6.51 and 4.28 ns at tt, ss and ff from the tdc timer run. These runs read
       3.56, 2.79 and 2.74 dB of peaking, which the linear calculation of the loop
       (``benches/model/loop_linear.py``, ``tests/test_loop_linear.py``) traced to the cancellation
       gain's update at integer N. With the update on first differences and the gain preset from the
       measured step the same bench reads 1.65, 1.61 and 1.69 dB and 0.911 to 1.033 MHz (``signoff
       sim`` on the tree of commit 4cc2234).
   * - RV-20
     - agree_pct compares the settling run with itself on another TDC, so the oscillator and divider
       models are never compared with transistors.
     - high
     - The transistor run's step response against the model started from its logged state (CR-5).
     - ``benches/loop/step_model.sv`` on the model's oscillator, divider and TDC, started from the
       transistor run's state. ``agree_pct`` 7.29, 40.0 and 13.1% at tt, ss and ff in the signoff run of ``.ci/run`` at commit a462f70
       (schematic); it misses at ss, where the loop sits at the DAC's major carry (failure note on the
       major carry at ss), and ``model_agreement`` is on the pending list with that figure.
   * - RV-21
     - A row left the pending list before its wording was met, records named the wrong runs, and tests
       checked formulas against themselves.
     - medium
     - Own key ``tdc_step_extracted``; pending rows for the datasheet; figures from one named run;
       tests with known answers. The carry step bench steps 19.5 us after the bypass release, since at
       ff and 125 C the off vbc join still leaks and vbc rises 23.4 mV with a time constant of 1.7 us
       after the release (1.7 to 2.5 us over the crossings, not 6.4 us). The osc bench holds the bypass
       closed, so that filter does not explain its slow top code (own row ``vbc_settling``).
     - ``signoff/pending``; README and this table from the signoff run of ``.ci/run`` at commit f86c854 named in the
       README; ``tests/test_measure_lock.py`` (a whole-log window with a known verdict) and the
       known-answer tests of the bias, DAC, divider, loop and oscillator benches; the carry step bench
       at the four crossings and at tt, ss and ff (``doc/crossings.rst``, schematic), 12.0 fC with a
       0.94 uA step at ff, 125 C, 1.71 V.
   * - RV-22
     - The model stepped every oscillator edge, so the monitor's 8.2 ms depth window took 14 to 19 CPU
       minutes a case and ran outside CI.
     - high
     - Phase-domain oscillator and divider, the supply shift an input of the oscillator, and the model
       bench in Verilator.
     - ``tests/test_model_blocks.py`` (whole divisions, a code and a supply step mid-division, the edge
       model matched to 0.1 fs); spread_depth, spread_agreement, depth_at_1200 and the spur in the
       model bench of every signoff run: 0.4971 to 0.5026% and at most 0.0029% against the model's own
       edges at tt, ss and ff, spur -60.2 to -53.1 dBc, 4.04 to 4.25 CPU minutes a corner, in the
       signoff run of ``.ci/run`` at commit f86c854.
   * - CR-1
     - A third series device in each switch path costs about 40% of a stage's speed at ss.
     - high
     - Hold chosen by the drift at ff-hot against the extracted step at ss.
     - No series device was added, so the stage has no new inner node. The step at ss on the schematic
       fell from 32.92 to 32.20 ps; the extracted step is judged with the drawn ring (own row
       ``tdc_step_extracted``), and the inner-node rule stays open (own row ``gro_inner_nodes``).
   * - CR-2
     - Keepers on the middle nodes miss the first node, and kit flops ripple too slowly.
     - high
     - Both dynamic nodes of every bit kept.
     - As RV-14.
   * - CR-3
     - Lock windows at 0.8 GHz with spread reach the ff timer's end and enter as +4 periods.
     - high
     - TDC target as a time near 1.9 ns, and an over-range reading in lock holds the filter.
     - Logic bench case ``spread_800_ff`` (1.9 ns target, 18.8 ps step, 4.0 ns over-range time, 0.8 GHz
       with spread): 2613 cycles in lock with no over-range reading, longest window 3.11 ns; case
       ``spread_800_ff_late_target`` (2.9 ns): 15 over-range readings in lock, each held with the code
       unchanged; ``tests/test_rtl_loop.py`` forces one reading in pull-in and one in lock. The timer's
       shortest window is 4.29 ns at ff (short stimulus of the tdc bench, schematic).
   * - CR-4
     - A shorter bias wait calibrates on an unsettled bias, and the gain divisions need the second count.
     - high
     - Bypass held through the search and counts; bias settling to 0.1% reported; the lock budget held
       with the extracted step.
     - ``byp`` held until the loop starts (``rtl/sequencer.sv``, reset test and logic bench). Bias bench
       ``settle_us`` 1.98, 2.56 and 1.62 us at tt, ss and ff (``signoff sim`` on the tree of commit
       d0cb2e7, schematic), so the 2 us bias wait stays. The cancellation gain is preset from the TDC
       step measured during the loop start (``rtl/step_gauge.sv``, ``tests/cases/rtl_tb_step_gauge.sv``:
       a doubled step halves the gain, a slow oscillator leaves it, a wrong-sign or over-range reading
       is not used). Model bench ``lock_us_step_45ps`` at ss 24.19 us, against 30.35 us with the fixed
       preset (``signoff sim`` on the tree of commit 4cc2234).
   * - CR-5
     - Over 5 to 7 cycles after the step an open loop reads 14% and passes.
     - high
     - The model started at the transistor run's period, with known-answer tests in which open, doubled
       and halved loops fail.
     - ``tests/test_loopbench_measure.py`` on the step record of a tt run
       (``tests/cases/loop_step_tt.json``): the model reads 7.29%, and with its loop opened, its
       oscillator gain at zero, or its loop gain doubled or halved 39.5, 71.3, 62.0 and 30.8%. The
       transistor run logs 12 cycles after its closing cycle, since over five cycles after the step an
       open loop read 16 to 17% and passed (failure note on the step comparison).
