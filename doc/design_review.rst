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
     - Model bench bw_mhz and peaking_db at every corner (*to come*); ``make model-response`` on the
       model (default oscillator table, 30 ps TDC step) gives 1.08 MHz and 1.32 dB at 1.2 GHz.
   * - DR-3
     - Oscillator gain from 64-cycle counts of the divide-by-16 clock at codes 256 and 768 is off by up to
       31%, which moves the bandwidth from 0.74 to 1.5 MHz.
     - high
     - Two counts of 256 cycles at codes 128 and 896.
     - Band search and gain count (*to come*).
   * - DR-4
     - The loop follows the triangle with a 90 ps error, and with a 45 ps TDC step samples leave a
       +/-0.1 period window in 7% of cycles, so 128 clean cycles take milliseconds.
     - high
     - Triangle slope fed forward into the integrator through the measured gain; lock judged on the
       16-cycle mean of phi within +/-0.25 period.
     - Logic bench case with a 45 ps step and spread on; loop settling run with spread on.
   * - DR-5
     - With spread on the MASH moves the divider edge by up to one output period, so a correct loop fails a
       +/-100 ps test of the raw time error.
     - high
     - Lock and agreement judged on the cancelled error, the time error less e_q times the output period.
     - ``tests/test_measure_lock.py`` (1 with the subtraction, 0 without, factor 2 and swapped sign
       caught); loop bench settling run at tt (locked, cancelled error within -47.8 and +39.1 ps of its
       mean over the last 32 cycles); ss and ff to come.
   * - DR-6
     - At 0.8 GHz the prescaled clock is coherent with the reference, so a watchdog sampling ref_clk raises
       loss of reference while the reference is present.
     - high
     - The watchdog watches a reference-domain toggle flop.
     - Watchdog (*to come*).
   * - DR-7
     - When the reference stops, lock stays asserted and the registers cannot be read.
     - medium
     - Lock cleared and loss of lock set from the monitor domain; registers on the APB clock; relock from
       stored calibration after 16 clean cycles.
     - ``lock_detect`` clears lock without a clock (``tests/test_rtl_units.py``); logic bench case with
       the reference stopped for 5 us; watchdog and registers (*to come*).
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
     - Band search (*to come*).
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
     - Measured by the loop bench at tt in the signoff run of ``.ci/run``, schematic, one core: the
       transistor run took 17.1 minutes at 26.6 steps a second (KLU, trtol 7), so the full 3 us run would
       take about 196 minutes. The bench uses the two-run form, prints its steps per second, the estimate
       of the full run and its CPU minutes (33.9 at tt for fits, settling and transistor runs), and locks
       at tt. The ss and ff runs are to come.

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
       spread and fixed-band supply and temperature drift.
     - Own row ``drift_hold`` at every process corner (*to come*).
   * - SR-2
     - At integer N with spread off the MASH fraction is zero, e_q stays near zero and the LMS gain never
       leaves its preset, so at ss the loop gain is 0.67 of nominal and the bandwidth falls below 0.75 MHz.
     - high
     - While the fraction cannot excite the LMS, the zero-mean modulus sequence +1, -1, -1, +1 is added
       and included in e_q.
     - Logic bench case ``integer_24`` (gain preset 30% high and low); own row ``integer_n_bandwidth``
       in the model bench (*to come*).
   * - SR-3
     - At 1.2 GHz one triangle holds exactly 2394 prescaled periods, so the prescaler phase at each
       quarter boundary repeats and the depth reads 0.67% or 0.33% instead of 0.50%, however many
       triangles are averaged.
     - medium
     - While spread is on, mean N is lowered by 17/25600 so the prescaler phase walks through 17 whole
       counts in 256 triangles; depth rows judged at 1.2 GHz too.
     - Own row ``depth_at_1200`` with the monitor (*to come*).
   * - SR-4
     - agree_pct divides the rms difference by the 400 ps step, but the response itself has an rms of only
       about 25% of the step over 2 us, so a model with twice the loop gain passes the 20% row.
     - high
     - The rms difference is divided by the rms of the transistor response over the same 2 us.
     - ``tests/test_measure_lock.py``: a doubled loop gain reads 42% and 57% in the two argument orders.
   * - SR-5
     - When a lost reference returns, the frozen lock register shows 1 until lock_detect or a synchronised
       flag clears it, up to 40 ns, while the loop is unlocked.
     - medium
     - Loss of reference clears lock and sets loss of lock without a clock, so only a completed relock
       raises lock again.
     - ``tests/test_rtl_units.py`` (asynchronous ``lor``); logic bench case with the reference stopped;
       own row ``lock_on_reference_return`` with the watchdog (*to come*).
