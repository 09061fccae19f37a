TDC
===

The TDC measures the time from the reference edge to the retimed divider edge with a gated ring that
keeps its phase between windows, so the quantization error of each reading is the difference of two
held phase errors and is shaped to first order. ``tdc_window`` holds the window open from the first of the
``ref`` and ``div`` rising edges to the second and drives the ring's switches through ``en`` and
``en_b``. The ring ``gro`` has 15 stages with skip inputs from three and five stages back
and holds its nodes while the switches are off. ``tdc_counter`` counts the rises of stage 0 in five
bits. Kit buffers pass the frozen state, the count and the flags to the logic, which reads them on the
falling edge of ``ref_clk``.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Description
   * - ref, div
     - input
     - Reference clock from the receiver and the retimed divider output
   * - s0 to s14
     - output
     - Frozen ring state. s0 is the counter's restored clock, so one decision serves the state and the count
   * - q0 to q4
     - output
     - Rises of stage 0, modulo 32
   * - sign
     - output
     - High when the reference edge came first
   * - over
     - output
     - Window longer than the over-range timer, which stops the ring at once
   * - vdd, vss
     - supply
     - 1.8 V nominal

The window gate is a three-input NAND of the open window, the delayed reset and the timer's ``alive``.
The open window is the XOR of the two phase flops, buffered by a kit ``buf_4`` so that the XOR drives
a single small input. Without the buffer the XOR's slow rise set the stop of short windows (the
failure note on the window gate's tail).

Hold
----

A held ring node is isolated only by its two switches, each off with Vgs = 0. At ff and 125 C a
regular-vt pfet_01v8 of 0.15 um leaks 0.14 uA per um with the supply across it and an nfet_01v8 under
0.2 nA, so the supply switches are pfet_01v8_hvt (0.83 nA per um there) and the ground switches stay
regular. Both have two fingers with the drain shared on the output. The inputs were sized again so that
a falling node meets the next rising one below, and a rising node meets the next falling one above, the
readout buffer's threshold by at least 0.15 V at tt, ss and ff, as before the change. The free-running
step is 32.20 ps at ss against 32.92 before, 24.0 ps at tt and 19.0 ps at ff (free-running ring deck with
buf_1 loads, schematic, within 0.1% of the tdc bench's fitted step). A hold deck of the ring alone,
driven through kit buf_8 and clkinv_8 cells, moved no node by more than 6.5 mV over a 17 ns hold at
ff, 125 C, 1.71 V, against 308 mV before (failure note on the held ring's leak at ff and 125 C). No
device was added in series, so the stage has no new inner node. The pull-up inner node holds 0.52 of
the output node's capacitance, against 0.43 before (``make tdc-nodes`` at tt).

Each bit of the TSPC counter keeps both of its dynamic nodes. A minimum inverter senses the first node
a, and a minimum nmos gated by it holds a low through the clocked foot, so it acts only while the clock
is high and never meets the pmos stack. A minimum inverter senses the middle node b. Its pull-up is two
minimum pmos in series, the second gated by a, so it is off whenever b evaluates, and its pull-down is a
0.42/1 um nmos, a fifth of the precharge device's current at tt. ``make tdc-counter-hold`` parks the
counter's clock for 60 ns high and 60 ns low at five counts, so that every bit's clock is parked high
and low in both states of the bit. No count changed at tt, ss, ff, ss at -40 C and ff at 125 C (both
at 1.71 V), and no node moved by more than 1.5 mV. Before the keepers the count changed 330 times at
ff, 125 C (failure note on the counter toggling by itself). The carry from 01111 to 10000 takes 0.74
to 1.21 ns from the clock input's mid-rail crossing over those corners.

Timer and drivers
-----------------

The over-range timer discharges a 0.75 pF gate capacitor through 105 squares of 2 um poly into a
low-vt sense inverter that trips near 0.85 V at every corner. The wide resistor makes the kit's poly
width corner negligible, and the low-vt sense stops the trip point from falling to 0.41 of the supply
at ss and -40 C. Over the corners and crossings the longest window runs from 4.29 ns (ff) to 6.51 ns
(ss), a spread of 1.52 against 1.82 before, and the latest stop comes 7.42 ns after the reference edge
(short stimulus of the tdc bench, schematic; failure note on the timer's spread). The logic's TDC target
is 1.9 ns, so lock windows at 0.8 GHz with spread stay under 3.2 ns, and an over-range reading in lock
holds the loop filter for that cycle.

``en`` and ``en_b`` are each driven by three inverters from the split, the ``en_b`` chain scaled to its
load (120 um of hvt pmos gate against 37.5 um of nmos gate on ``en``), so every edge of either line
passes the same sequence of device types and the start and stop skews move together over the corners.

Testbench
---------

The tdc bench (``benches/tdc/tdc.sh``) runs the whole TDC with the reference through 50 ohm and the
divider edge through a kit buffer, and takes 256 readings of a window that ramps by 3 ps a cycle from
1.5 ns with a fixed-seed dither of up to 40 ps. It prints ``step_ps`` (the inverse slope of a line
through code against window), ``shaping_db_dec`` (the slope of the first-order shaper plus white
error fitted to the code residual, over fs/32 to fs/4) and ``enable_skew_ps`` (the largest time by
which ``en_b`` trails ``en`` at the switch thresholds, at a start or a stop).

The transient uses KLU and the trapezoidal method. Long time steps across the switch edges and the
running ring misplace the ring's phase differently in every window, and ngspice has a single maximum
step, so two pacers set the step. Each is a 1 pF capacitor on a sine that a bench-side gate switches
on, outside the circuit. A 4 GHz pacer runs from 0.15 ns before each reference source edge to 0.65 ns
after it, across the receiver's edge. An 18 GHz pacer runs from 0.6 ns after the reference source edge
to 1.3 ns after the divider source edge, which covers the start at ff and the stop at ss. The rest of
the hold takes steps of up to 1 ns. The pacer ran at 10 GHz until the shaping runs below showed that
its time step set most of the white error.

Bench time
----------

The shaping figure's estimator needs 256 readings. Over 20 seeds of an ideal held ring it scatters by
0.35 dB/decade at 256 readings, 0.69 at 192 and 0.94 at 128, so the record was kept and the time step
was changed instead. Each setting below ran 16 ramp readings after the warm-up at tt (schematic,
outside signoff). The unshaped error per reading was taken from the ring's own edge times, not from
the codes. In every window a line of common slope was fitted to the mid-rail crossings of all 15
nodes, and the change of its intercept from window to window, less the nominal hold, is the error that
the window adds. That error is compared with a run at a 9.7 ps maximum step.

.. list-table::
   :header-rows: 1
   :widths: 44 16 20 20

   * - Setting
     - Newton iterations
     - Unshaped error, steps rms
     - Difference from the 9.7 ps run, steps rms
   * - 9.7 ps maximum step, no pacer
     - 137,752
     - 0.019
     - (reference)
   * - 100 ps maximum step, 10 GHz pacer from 0.6 ns (the bench before)
     - 37,292
     - 0.030
     - 0.024
   * - 1 ns maximum step, 10 GHz pacer from 0.6 ns
     - 29,356
     - 0.031
     - 0.024, and every window starts 0.9 steps early
   * - 1 ns maximum step, 10 GHz pacer from 0.15 ns before the edge
     - 33,036
     - 0.030
     - 0.024
   * - 1 ns maximum step, 4 GHz lead-in and 10 GHz pacer (adopted)
     - 30,647
     - 0.030
     - 0.031
   * - 1 ns maximum step, 7 GHz pacer from 0.6 ns
     - 24,017
     - 0.042
     - 0.038
   * - 1 ns maximum step, trtol 1, no pacer
     - 28,086
     - 0.192
     - 0.190
   * - 1 ns maximum step, 10 GHz pacer gated by the window gate node
     - 23,018
     - 0.39
     - 0.39

At ss, with the buffered window gate, the 1 ns maximum step read 0.27 steps rms of unshaped error with
the pacer from 0.6 ns, because the receiver's edge moved by 9 ps rms from window to window. A 1.25 GHz
lead-in cut this to 0.044, the adopted 4 GHz lead-in to 0.025, and a 10 GHz pacer from 0.15 ns before
the edge to 0.018. The bench's loads replaced by capacitors and ``bypass=1`` gave no fewer iterations.

The adopted setting takes 18% fewer Newton iterations than the bench before. The CPU minutes of the
whole bench depend on the machine's load. The signoff run of ``.ci/run`` at 556acf7 gave 30.8, 29.5
and 32.8 minutes at tt, ss and ff, and ``signoff sim`` on a lightly loaded machine 23.6, 23.0 and 25.4.
With the adopted setting the bench took 31.8 minutes at tt and 31.3 at ss with a load average of 8 to
9 on the 8 cores. The 5-minute allocation and the aim of about 10 are not met.

Shaping
-------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Run (tdc bench, schematic)
     - Corner
     - step_ps
     - shaping_db_dec
     - enable_skew_ps
   * - Signoff run of ``.ci/run`` at 556acf7
     - tt / ss / ff
     - 24.29 / 32.16 / 18.78
     - 13.40 / 9.87 / 14.41
     - 1.33 / 6.08 / 2.93
   * - Adopted time step, window gate as before
     - tt
     - 24.29
     - 14.21
     - 1.31
   * - Adopted time step, buffered window gate
     - tt / ss / ff
     - 24.40 / 32.95 / 18.77
     - 16.24 / 18.49 / 13.15
     - 1.42 / 4.16 / 3.14
   * - High-vt ring switches (commit 367ab35), window before its new drivers, 10 GHz pacer
     - tt
     - 23.99
     - 16.99
     - 3.44
   * - As above, 18 GHz pacer
     - tt / ff
     - 23.94 / 19.03
     - 20.00 / 19.07
     - 2.90 / 6.14
   * - As above, 25 GHz pacer
     - tt / ff
     - 23.94 / 19.02
     - 20.00 / 15.50
     - 2.85 / 6.13
   * - New timer and mirror-image drivers (commit cddbcbe, before the pacer change), 10 GHz pacer
     - ss
     - 32.23
     - 19.11
     - 2.73

The fit found 0.09 to 0.17 steps rms of white error in each reading of the signoff run, while the
ring's edge times gave 0.03 steps rms at tt. The stop delay (divider edge to the fall of ``en``) rose
by 26 ps per ns of window at ss and bowed by up to 5 ps about that line. A bow across the ramp is
error at the lowest frequencies, which the fit takes for white error. With the window gate buffered,
the stop delay at ss lies on a line within 0.16 ps rms, against 2.4 ps before, and the fit finds
0.037 steps rms of white error. At tt and ff the line is flat as well, but the stop and start delays
still scatter by 0.5 to 0.8 ps rms from window to window and the fit finds 0.061 and 0.110 steps rms,
so the figure misses 17 there. At ff the step (18.8 ps) is only about 1.5 pacer steps, so the time
step's share of that scatter is largest there. The 16-reading comparison at tt puts the ring's own stop
and restart error at 0.019 steps rms.

With the repaired ring the same bench read 16.99 at tt with the 10 GHz pacer and 20.00 with 18 or
25 GHz, so the time step set the white error there. At ff the 18 GHz pacer read 19.07 and the 25 GHz
pacer 15.50 with the enable drivers of the old loads (6.1 ps of skew), so at ff the figure also moves
with small changes of the window's edges and is not settled by the time step alone. Each of these runs
is a ramp of the tdc bench outside signoff (``benches/tdc/tdc_bench.py --stimulus ramp --pace``,
schematic). The 18 GHz pacer is adopted and costs about 1.5 times the time points of 10 GHz (120,356
against 81,349 at tt).

Solver comparison
-----------------

``make tdc-solver`` runs 24 ramp readings at tt as the bench takes them, once with KLU (the bench),
once with ngspice's default sparse solver and once with the 10 GHz pacer at 20 GHz. With the buffered
window gate and the adopted time step (schematic, outside signoff) the default solver read the same
27 codes as KLU, the same step (23.77 ps), offset and residual (0.380 steps rms), and skews within
0.02 ps. The hold drift read 2.3 mV against 1.8 mV. KLU took 178 s and the default solver 219 s of
wall time, side by side on the same machine. With the pacer at 20 GHz, 7 of the 27 codes moved by one
step either way, the stop skew read -1.59 ps against -0.84 ps and the start skew 1.30 ps against
1.22 ps, so the time step, not the solver, limits the bench's resolution, most at the stop edge. The
step fit of 24 readings is too short to compare (23.77 against 25.92 ps).

Enable skew
-----------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Run (tdc bench, schematic, buffered window gate)
     - Start skew, ps (mean)
     - Stop skew, ps (mean)
     - enable_skew_ps
   * - tt
     - 1.2
     - -0.9
     - 1.42
   * - ss
     - -3.9
     - 0.5
     - 4.16
   * - ff
     - 0.8
     - 2.2
     - 3.14

The start skew is worst at ss and the stop skew at ff. At a start ``en`` rises through the pmos of its
driver to the nmos switch threshold, while ``en_b`` falls through the nmos of its driver to vdd less
the pmos threshold, and at a stop the device types swap. The two thresholds sit at different
fractions of the supply at each corner (0.69 V and 1.14 V of 1.71 V at ss, 0.74 V and 1.10 V of
1.8 V at tt, 0.77 V and 1.15 V of 1.89 V at ff), so the start skew spans 5 ps over the corners and the
stop skew 3 ps. Resizing one driver moves one edge at every corner alike and cannot close both spans
within 2 ps either side. The spans scale with the edge times of the two lines (about 40 to 60 ps at
tt). Steeper edges on both lines, with the split, both drivers and the window gate doubled in width,
are the next attempt and have not been run.

Crossings
---------

The tdc crossing bench (``benches/tdc/tdc_crossings.sh``, in every signoff run) runs the short stimulus
of the tdc bench, a coarse sweep and the over-range cases, with a reference of 45% duty, so that the
logic reads 9 ns after the rising edge. It makes its own headers for ss at -40 C and 1.71 V and for ff at
125 C and 1.71 V, and prints at each the largest move of a held ring node from the read to the next
window, the count changes in the same span, the latest stop after its reference edge and the read
margin (the read less the latest settling of any output the logic reads). Own rows hold the drift to
50 mV, the count changes to none, the latest stop to 9 ns and the read margin to at least zero. The
ring starts from a state with one travelling edge, since the held ring's operating point made the
first reading of the ss-cold run hold nine edges.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Crossing (tdc crossing bench, schematic, signoff run of ``.ci/run`` at commit 729adb3)
     - Hold drift, mV
     - Count changes
     - Latest stop, ns
     - Read margin, ns
     - Longest over-range window, ns
   * - ss, -40 C, 1.71 V
     - 3.0
     - 0
     - 7.41
     - 0.83
     - 6.50
   * - ff, 125 C, 1.71 V
     - 18.2
     - 0
     - 5.46
     - 3.01
     - 4.81

Before the repairs the same stimulus at 50% duty failed at both crossings. At ss and -40 C the longest
over-range window was 8.52 ns and ``en_b`` rose up to 32.8 ps before ``en`` fell at a stop. At ff and
125 C a ring node drifted 152 mV in a hold, the counter changed its count during holds, and the codes
scattered by 284 steps rms (``make tdc-crossings`` with the buffered window gate and the ring, counter and timer before their repairs, schematic).
