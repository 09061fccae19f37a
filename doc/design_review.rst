Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and again in a second
reading of the plan and the specification. Each fault below was shown with a failing case worked by
hand. The table keeps the failing case, its severity, the fix adopted, and the test or run that covers
it. A cover marked *to come* belongs to a part that is not built yet, and its row stands on the pending
list (``signoff/pending``).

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
     - Model bench bw_mhz and peaking_db at every corner (*to come*); the logic bench's model gives
       1.08 MHz and 1.32 dB at 1.2 GHz.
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
       caught); loop bench.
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
     - Loop bench prints its steps per second and the estimate of the full run.
