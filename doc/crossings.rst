Crossings
=========

CI judges every block at three corners, each of which moves transistors, resistors, capacitors,
supply and temperature together. The specification's ranges also allow their crossings, so each
block's shortest bench is run once outside CI at the four below. The runs are plain decks or the
blocks' own bench scripts, built by the make targets named in the results. The headers come from
``benches/corner_header.sh`` with the temperature, the supply or the resistor and capacitor corner
edited by ``sed`` (``mk/crossings.mk``, and ``benches/div/div_header.sh`` for the divider).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 12 44

   * - Crossing
     - Transistors
     - Temperature
     - Supply
     - Resistors and capacitors
   * - ss-cold
     - ss
     - -40 C
     - 1.71 V
     - high, as at ss
   * - ff-hot
     - ff
     - 125 C
     - 1.71 V
     - low, as at ff
   * - ss-low-rc
     - ss
     - 125 C
     - 1.71 V
     - low, opposite the transistors
   * - ff-high-rc
     - ff
     - -40 C
     - 1.89 V
     - high, opposite the transistors

Results
-------

Every figure below comes from the schematic, in one run of the make target in its row, without
mismatch. The benches are those of commit 32a17ff and the circuits those of commit 87dbfb2. The carry
step rows were run again on the same circuits with the bench of commit f86c854, which steps 19.5 us
after the bypass release (see the notes below). A limit in parentheses belongs to a row that CI judges
on another bench or over mismatch samples, and it is given for comparison.

.. list-table::
   :header-rows: 1
   :widths: 12 10 38 16 8 16

   * - Block
     - Crossing
     - Figures
     - Limit
     - Result
     - Make target
   * - DAC, dac bench
     - ss-cold
     - dnl_lsb 0.00009 LSB, carry_fc 3.1 fC, output 1.31 and 1.96 mA at codes 0 and 1023
     - (at most 1 LSB over 8 mismatch samples)
     - pass
     - ``make dac-cross-ss-cold``
   * - DAC, dac bench
     - ff-hot
     - dnl_lsb 0.0005 LSB, carry_fc 12.0 fC, output 1.94 and 2.91 mA at codes 0 and 1023
     - (at most 1 LSB over 8 mismatch samples)
     - pass
     - ``make dac-cross-ff-hot``
   * - DAC, dac bench
     - ss-low-rc
     - dnl_lsb 0.0077 LSB, carry_fc 28.7 fC, output 2.23 and 3.34 mA at codes 0 and 1023
     - (at most 1 LSB over 8 mismatch samples)
     - pass
     - ``make dac-cross-ss-low-rc``
   * - DAC, dac bench
     - ff-high-rc
     - dnl_lsb 0.00006 LSB, carry_fc 6.5 fC, output 1.21 and 1.81 mA at codes 0 and 1023
     - (at most 1 LSB over 8 mismatch samples)
     - pass
     - ``make dac-cross-ff-high-rc``
   * - DAC, carry step bench
     - ss-cold
     - carry_error_fc 3.0 fC (1.9 up, -3.0 down), step of 0.64 uA
     - printed, no limit
     - recorded
     - ``make dac-glitch-cross-ss-cold``
   * - DAC, carry step bench
     - ff-hot
     - carry_error_fc 12.0 fC (-9.1 up, -12.0 down), step of 0.94 uA
     - printed, no limit
     - recorded
     - ``make dac-glitch-cross-ff-hot``
   * - DAC, carry step bench
     - ss-low-rc
     - carry_error_fc 21.6 fC (-20.8 up, -21.6 down), step of 1.04 uA
     - printed, no limit
     - recorded
     - ``make dac-glitch-cross-ss-low-rc``
   * - DAC, carry step bench
     - ff-high-rc
     - carry_error_fc 6.4 fC (-3.7 up, -6.4 down), step of 0.59 uA
     - printed, no limit
     - recorded
     - ``make dac-glitch-cross-ff-high-rc``
   * - Clock buffer
     - ss-cold
     - duty_pct 55.1, 56.4 and 57.7 at 0.8, 1.0 and 1.2 GHz, from an input of 55.0, 56.3 and 57.6; delay 303 ps
     - (40 to 60%)
     - pass
     - ``make buffer-cross-ss-cold``
   * - Clock buffer
     - ff-hot
     - duty_pct 52.9, 53.6 and 54.4 at 0.8, 1.0 and 1.2 GHz, from an input of 53.2, 54.0 and 54.8; delay 249 ps
     - (40 to 60%)
     - pass
     - ``make buffer-cross-ff-hot``
   * - Clock buffer
     - ss-low-rc
     - duty_pct 52.5, 53.1 and 53.8 at 0.8, 1.0 and 1.2 GHz, from an input of 52.8, 53.5 and 54.3; delay 311 ps
     - (40 to 60%)
     - pass
     - ``make buffer-cross-ss-low-rc``
   * - Clock buffer
     - ff-high-rc
     - duty_pct 53.3, 54.2 and 55.0 at 0.8, 1.0 and 1.2 GHz, from an input of 53.1, 53.8 and 54.6; delay 193 ps
     - (40 to 60%)
     - pass
     - ``make buffer-cross-ff-high-rc``
   * - Oscillator
     - ss-cold
     - f_low_ghz 0.3529, f_high_ghz 1.3374, overlap_pct 63.4, prescaler_miscounts 0
     - at most 0.796 GHz, at least 1.2 GHz, at least 25%, 0
     - pass
     - ``make osc-ss-cold``
   * - Oscillator
     - ff-hot
     - f_low_ghz 0.6999, f_high_ghz 2.0771, overlap_pct 69.0, prescaler_miscounts 0
     - at most 0.796 GHz, at least 1.2 GHz, at least 25%, 0
     - pass
     - ``make osc-ff-hot``
   * - Oscillator
     - ss-low-rc
     - f_low_ghz 0.7044, f_high_ghz 1.9933, overlap_pct 67.1, prescaler_miscounts 0 (1 as first
       printed, see below)
     - at most 0.796 GHz, at least 1.2 GHz, at least 25%, 0
     - pass
     - ``make osc-ss-low-rc``
   * - Oscillator
     - ff-high-rc
     - f_low_ghz 0.3597, f_high_ghz 1.3820, overlap_pct 62.0, prescaler_miscounts 0
     - at most 0.796 GHz, at least 1.2 GHz, at least 25%, 0
     - pass
     - ``make osc-ff-high-rc``
   * - Divider
     - ss-cold
     - miscounts 0 over 13 cycles of the short word sequence at 1.35 GHz, input to div delay 207 ps
     - 0
     - pass
     - ``make div-run-ss_cold-speed-1.35e9``
   * - Divider
     - ff-hot
     - miscounts 0 over 13 cycles of the short word sequence at 1.35 GHz, input to div delay 155 ps
     - 0
     - pass
     - ``make div-run-ff_hot_low-speed-1.35e9``
   * - Prescaler
     - ss-cold
     - prescaler_miscounts 0 over 21 periods at 1.75 GHz, alone with its load
     - 0
     - pass
     - ``make div-prescaler-ss_cold-1.75e9``
   * - Prescaler
     - ff-hot
     - prescaler_miscounts 0 over 21 periods at 2.2 GHz, alone with its load
     - 0
     - pass
     - ``make div-prescaler-ff_hot_low-2.2e9``
   * - Divider
     - ss-low-rc
     - miscounts 0 over 13 cycles of the short word sequence at 1.35 GHz, input to div delay 213 ps
     - 0
     - pass
     - ``make div-run-ss_low_rc-speed-1.35e9``
   * - Divider
     - ff-high-rc
     - miscounts 0 over 13 cycles of the short word sequence at 1.35 GHz, input to div delay 125 ps
     - 0
     - pass
     - ``make div-run-ff_high_rc-speed-1.35e9``
   * - Prescaler
     - ss-low-rc
     - prescaler_miscounts 0 over 21 periods at 1.75 GHz, alone with its load
     - 0
     - pass
     - ``make div-prescaler-ss_low_rc-1.75e9``
   * - Prescaler
     - ff-high-rc
     - prescaler_miscounts 0 over 21 periods at 2.2 GHz, alone with its load
     - 0
     - pass
     - ``make div-prescaler-ff_high_rc-2.2e9``

Runs not repeated
-----------------

The bias was run at ss-cold and ff-hot before and was not run again here. It has no make target at
the crossings, and its record is the pending list's crossings row, which found it working and kept
no figures. The TDC at ss-cold and ff-hot is judged in every signoff run by the tdc crossing bench and
its own rows (``doc/tdc.rst``, Crossings), and the closed loop has not been run at any crossing.

Notes on the results
--------------------

The oscillator bench first printed one prescaler miscount at ss-low-rc. The prescaler had divided
correctly, and the count had slipped where its delay matched a ring period. The failure note on the
prescaler count's alignment gives the run, and the figure above is the corrected count from the same
waveforms.

The duty figures of the buffer include the duty of its input, which comes from kit inverters. The
buffer itself moves the duty by at most 0.47 points at any crossing.

The carry step bench first stepped 1 us after bias_gen released its bypass. At ff-hot it then read
124.2 fC down and 39.7 fC up with a step of only 0.12 uA, and it was recorded as failed. At that
crossing the vbc join leaks 0.13 uA once it is off, and the current lifts vbc by 21.7 mV through the
200 kohm vbc filter. vbc settles with a time constant of 1.68 us there and 1.7 to 2.5 us at the other
corners and crossings, and the output was still falling by 3.9 uA/us when the old bench stepped. The
bench now steps 19.5 us after the release, eight time constants of the slowest corner, walks the hold
with steps of up to 1 ns and integrates with gear, because trap's charges moved with the maximum step.
The failure note on the carry step at ff, 125 C, 1.71 V gives the traces. At ff-hot the bench now
agrees with the dac bench, which finds an LSB of 0.95 uA and a carry charge of 12.0 fC there. The
other three crossings moved by 0.6 to 5.1 fC from the first runs (4.3, 26.7 and 5.8 fC). Each run took
0.47 to 0.53 CPU minutes, against 4.74 for the old bench at ff-hot. The same bench at tt, ss and ff
(``make bias-carry-tt``, ``-ss`` and ``-ff``, schematic) reads 3.8, 2.1 and 7.4 fC with steps of 0.79,
0.81 and 0.78 uA.
