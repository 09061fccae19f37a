# devspread

devspread is a spread-spectrum clock generator for the fabric of a network-switch chip, on SKY130 at
1.8 V. It is a digital fractional-N PLL that makes 0.8 to 1.2 GHz from a 50 MHz reference, with 0.5%
triangle down-spread at 31.25 kHz. Its phase detector is a multipath gated-ring-oscillator TDC: the
ring holds its state between measurements, so each quantization error carries into the next one and
is shaped to first order. Logic at the reference rate filters the TDC result, cancels the MASH
modulator's quantization error, and steers a three-stage current-starved ring through a 10-bit current
DAC and a 4-bit capacitor band.

```
ref_in ──► ref_receiver ──┬─► tdc_window ──► gro ──► tdc_counter
  (50 Ω source)           │      ▲ div          │ state, count, sign, over
                          │      │              ▼
                          └─► ref_clk ──► devspread_ctrl (falling edge of ref_clk)
                                 │              │ band[3:0], dac_code[9:0]      │ modulus[4:0]
                                 │              ▼                               ▼
 bias_gen ──► dco_dac ──► dco_ring + dco_bank ──┬──► clk_buffer ──► clk_out (0.5 pF)
                                                ├──► div23 ×4, range extension, div_retime ──► div
                                                └──► mon_prescaler (÷16) ──► mon_clk
```

## Results

Every figure names the bench that made it. Unless marked, the figures come from one `signoff run
signoff/devspread.toml` in a clean clone of commit a462f70, the run that `.ci/run` makes. All figures
come from schematics (no block is drawn yet) or from the real-number model; none comes from an
extracted layout. The closed loop on transistors uses the specification's two-run form (see
[Closed loop](#closed-loop)).

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest covered frequency | at most 0.796 GHz | 0.506 | 0.459 | 0.574 | osc bench, schematic |
| Highest covered frequency | at least 1.2 GHz | 1.713 | 1.589 | 1.868 | osc bench, schematic |
| Band overlap | at least 25% | 65.8 | 63.5 | 69.0 | osc bench, schematic |
| Prescaler miscounts at each band top | 0 | 0 | 0 | 0 | osc bench, schematic |
| DAC DNL at the major carries, 8 mismatch samples | at most 1 LSB | 0.50 | | | dac bench, schematic |
| TDC raw step | at most 45 ps | 24.12 | 32.36 | 21.16 | tdc bench, schematic (not yet extracted) |
| TDC error spectrum slope | 17 to 23 dB/decade | 18.92 | 20.00 | 19.64 | tdc bench, schematic |
| TDC enable skew at the switch thresholds | at most 2 ps (own budget) | 2.00 | 2.72 | 3.51 | tdc bench, schematic; unmet at ss and ff |
| TDC hold drift at ss -40 C and ff 125 C, 1.71 V (own rows) | at most 50 mV | 3.0 and 18.2 | | | tdc crossing bench, schematic |
| TDC count changes in holds at the same crossings (own rows) | 0 | 0 and 0 | | | tdc crossing bench, schematic |
| Latest window stop and read margin at ss -40 C, 45% duty (own rows) | at most 9 ns, at least 0 | 7.41 and 0.83 ns | | | tdc crossing bench, schematic |
| Divider miscounts, moduli 14 to 26 at 1.32 GHz | 0 | 0 | 0 | 0 | div bench, schematic |
| Bias start-up, 10 ns and 100 us ramps | at most 2 us | 0.73 | 0.74 | 0.72 | bias bench, schematic |
| Bias settling to 0.1% after the 10 ns ramp (printed) | no limit | 1.98 | 2.56 | 1.62 us | bias bench, schematic |
| Loop bandwidth after gain calibration, worst case | 0.75 to 1.25 MHz | 0.911 | 0.916 | 0.916 | model bench, model fitted on schematic block runs |
| Closed-loop peaking, largest | at most 2 dB | 1.65 | 1.61 | 1.69 | model bench, model fitted on schematic block runs |
| Bandwidth at N = 24, spread off (own row) | 0.75 to 1.25 MHz | 1.033 | 0.958 | 0.918 | model bench, model fitted on schematic block runs |
| Reset to lock flag, band search included, slowest of 128 starts | at most 30 us | 23.45 | 23.81 | 23.29 | model bench, model fitted on schematic block runs |
| The same with a 45 ps TDC step (printed) | at most 30 us | | 24.19 | | model bench, model fitted on schematic block runs |
| Lock held through a 5% supply fall (own row) | 1 | 1 | 1 | 1 | model bench, model fitted on schematic block runs |
| Spread depth as read by the monitor, farthest from 0.5% | 0.45 to 0.55% | 0.4971 | 0.4971 | 0.4932 | model bench, model fitted on schematic block runs |
| Monitor depth against the model's own edges, largest | at most 0.04% | 0.0040 | 0.0043 | 0.0068 | model bench, model fitted on schematic block runs |
| Spread depth at 1.2 GHz (own row) | 0.45 to 0.55% | 0.4974 | 0.5013 | 0.4987 | model bench, model fitted on schematic block runs |
| Worst fractional spur, spread off (stretch) | at most -35 dBc | -58.9 | -56.3 | -56.5 | model bench, model fitted on schematic block runs; noiseless |
| Closed loop locks on transistors (both runs, edges judged) | 1 | 1 (b) | 0 (b) | 1 (b) | loop bench, two-run form, schematic; missed at ss |
| Model against transistors on the step response | at most 20% | 7.29 | 40.0 | 13.1 | loop bench: the transistor run against the model started from its state; missed at ss |
| Analog power in lock at 1.2 GHz | at most 35 mW | 9.28 | | | loop bench transistor run, schematic (8.77 at ss, 9.90 at ff, printed) |
| Logic bench failures | 0 | 0 of 51 | | | logic bench around the model |
| Outputs unknown after reset | 0 | 0 | | | logic bench, Icarus reset test |

(b) The settling runs locked at every corner, with the DAC code settling at 565 in band 3 at tt, 513 in
band 2 at ss and 710 in band 5 at ff. The transistor runs started at those codes moved back to the top
of the triangle (567, 515 and 712), where the fit's frequency lay within 0.017, 0.003 and 0.019% of
the transistor run's own. Every division counted the modulus the logic sent. Before the 400 ps step
the cancelled error drifted 0.93, -4.89 and 1.05 ps a cycle against TDC steps of 24.9, 33.0 and
22.1 ps. The logic read the step as -0.4937, -0.5344 and -0.4752 output periods against -0.48 within
one step, which misses at ss by 0.014 period. After the step the oscillator's period, from its
transistor edges and with the trend before the step removed, lengthened by 1378, 719 and 940 fs. At
ss the loop sits at the DAC's major carry (code 515), where the step's code change switches every bit
and the ring's period first shortens for about 20 ns, and the model's period correction differs from
the transistors' by 40.0% (code correction 11.6%); both ss rows are on the pending list. The lock
transient plot `doc/plots/lock_transient.png` (drawn by `scripts/plot_lock.py`) still shows the
settling run at tt of the signoff run at commit f86c854.

The model bench fits the blocks at its own corner and runs the real-number model around the RTL in
Verilator. Its oscillator and divider work in the phase domain, so only the edges that act are
simulated (see `doc/rtl.md`). Every model run prints its count of failed model assertions and a run
with any gives no figure. The bandwidth and peaking cases start from reset through the sequencer's
own band search, gain count and measured TDC step at four starts, with tones scaled so that the
cancelled phase error stays under 0.3 period (at most 0.149 in this run), and each figure is the worst
of 0.8 and 1.2 GHz with spread and N = 24 without. The lock time is the slowest of 128 runs from reset,
16 reference delays over the whole reference period at each of four oscillator phases, at 0.8 and
1.2 GHz with spread; at ss the same 128 runs are repeated with a 45 ps TDC step. The TDC's over-range
time comes from a timer run of the tdc deck at the corner (5.32, 6.51 and 4.28 ns at tt, ss and ff).
The depth cases lock from stored calibration at 0.8 and 1.2 GHz with spread, read the monitor's first
window of 256 triangles (8.2 ms) through the registers, and count the model's own oscillator edges in
the same quarters. The spur cases lock at N = 23 + 1/128 and 23.5 + 1/128 with spread off and take
the oscillator's phase at each reference edge over 16384 cycles (3.05 kHz bins). The model has no
noise source, so these spurs come from quantization alone. The shortest benches at the crossings of the ranges are recorded in
`doc/crossings.rst` and the TDC's in `doc/tdc.rst`.

Jitter, supply-induced jitter and duty and the logic's flow figures have no bench in the configuration
yet. The short timing run of the reference-domain logic (`make logic-timing`, no placement) is open by
1.40 ns after repair on this logic (`doc/rtl_timing.md`, run r20).

The same run took 24.8 minutes of wall time on 8 cores, `make deps` and the 696 measurement and unit
tests (eight test files at once) included, against the project's own bound of 45 minutes. Its
`signoff run` took 23.3 minutes. Each bench prints the CPU minutes of its corner:

| Bench | tt | ss | ff |
|---|---|---|---|
| loop | 20.5 | 18.5 | 23.3 |
| tdc | 14.7 | 13.8 | 15.7 |
| model | 2.68 | 2.74 | 4.36 |
| osc | 2.75 | 2.87 | 3.23 |
| div | 2.18 | 1.93 | 2.10 |
| tdc crossings | 3.21 | 3.17 | 3.59 |
| dac, each of 8 samples | 0.08 to 0.18 | | |
| logic | 3.23 | | |

The loop's minutes at tt are the fits (4.2), the settling run (3.3), the transistor run (9.1, 50.7
steps a second, so the full 3 us run would take about 66 minutes a corner), the tail run (3.9) and the
step model (under a second); ss and ff split alike. The signoff run of `.ci/run` at commit 729adb3 took
51.9 minutes on another machine of the same size, where the tdc bench alone took 44 to 46 CPU minutes a
corner, so the wall time depends on the machine as much as on the benches.

Rows not yet met, and every part of the specification not built yet, are listed with their reasons in
`signoff/pending`, which CI prints.

## Tools

The project needs ngspice 45 (with XSPICE and `d_cosim`), Icarus Verilog, Verilator, Yosys, Python 3
with numpy, scipy, matplotlib and pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's
sign-off command. Only a run of `signoff` that ends in `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed stands on the pending list.

## Use

| Command | What it does |
|---|---|
| `make loop` | Installs the Python packages, builds the logic for `d_cosim`, runs the loop bench at tt and writes `doc/plots/lock_transient.png` |
| `make test` | Installs, builds, runs the measurement and unit tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `make modelbench-tt` (`-ss`, `-ff`) | Runs the model bench at a corner outside signoff: block fits, then every model figure from the fitted model |
| `make model-binary` | The model bench's Verilator build of the model and RTL, made by `make deps` |
| `make model-response` | Closed-loop response of the model with its default table at loop-gain errors of -20%, 0 and +25% |
| `make logic-timing` | Short synthesis (the flow's ABC speed script) and timing run of the reference-domain logic with the slow library and a 5% derate |
| `make tdc-restart`, `make tdc-nodes` | Unshaped error of the stopped and restarted ring, and its inner-node capacitances |
| `make tdc-counter-hold` | The TDC counter alone with its clock parked 60 ns high and low at tt, ss, ff and the two crossings |
| `make dac-carry` | Carry charge of the DAC at tt, ss and ff outside signoff |
| `make bias-carry-tt` (`-ss`, `-ff`) | The carry step bench, a step across 511/512 and back 19.5 us after the bias bypass opens |
| `make crossings`, `make osc-ss-cold` (`-ff-hot`, `-ss-low-rc`, `-ff-high-rc`), `make div-crossings`, `make tdc-crossings` | The shortest benches at the crossings of the ranges, outside signoff; results in `doc/crossings.rst` and `doc/tdc.rst` |
| `make tdc-solver` | The tdc bench's readings with KLU against the default solver, recorded in `doc/tdc.rst` |

`bash .ci/run` is what CI runs: it checks the machine's tools and calls `make test`.

## Closed loop

In the signoff run above, the whole loop on transistors at tt ran at 50.7 steps a second, so the 3 us
run would take about 66 minutes a corner, far above the 30 minutes the specification allows. The loop
bench therefore uses the two-run form, and prints its own steps per second and the estimate of the full run:

1. The settling run holds the reference receiver and the TDC as transistors and the logic in
   `d_cosim` (Verilator), with the oscillator and divider as a behavioural stand-in
   (`benches/loop/dco_divider_stand_in.v`, Icarus in `d_cosim`) fitted by the same bench at its corner.
   It starts from stored calibration at 1.2 GHz with spread on and a 400 ps reference phase step. The
   stored gain is the one fitted on the TDC, marked as coming from a settled lock. The run stops 36
   reference cycles after the lock flag rises, or once the 2 us after the step are logged if that is
   later (at most 110 cycles), and `settling_locked` is judged on the cancelled error (the
   reference-to-divider time error less e_q times the output period) over the last 32 cycles.
2. The transistor run holds every analog block as transistors and runs one closing cycle and 14
   cycles in lock. It starts at the settling run's code brought back to the top of the triangle (the
   mean code of its last 32 rows plus the slope feed from the top to their mean cycle), because its
   logic starts the triangle again from the top. The divider runs from power-up, and each of its edges
   opens a TDC window that only a reference edge closes, so the run pauses at the first divider edge
   after the logic's digital start edges and places the reference against it. A first edge 0.5 ns
   later, the start sequence's last, closes that window while the logic still ignores the TDC. The
   train from the second edge on leads the predicted next divider edge by a lead that reads the
   loop's target (fitted on the TDC at the corner), and its first reading is the logic's base. Every
   division must count the modulus the logic sent (`transistor_count_errors`). The rest is read from
   the circuit's own edges: the cancelled error (reference-to-divider time less e_q output periods)
   may drift by at most one TDC step a cycle before the 400 ps step at cycle 3
   (`transistor_drift_ps_per_cycle`), the logic must read the step within one TDC step of its size,
   -0.48 output period at 1.2 GHz (`transistor_step_read_periods`), and the oscillator's period,
   measured from its transistor edges over the four cycles after the first one the step can move and
   less the trend of the cycles before it, must lengthen (`transistor_lengthening_fs`). It also gives
   `power_mw`.
3. The tail run holds the oscillator with its loads alone at the same code, from its operating point
   to the end of the transistor run's cycles. Its frequency in each cycle against that of the start
   window is the ring's own drift while its bias settles (hundreds of ppm over the run), which the
   model takes as an input.
4. The step model runs the model's oscillator, divider and TDC (`model/`, the blocks that make the
   bandwidth and lock-time figures) around the same logic in Icarus (`benches/loop/step_model.sv`),
   started from the transistor run's stored calibration, its measured start frequency, the fitted gain
   at that code, the fitted divider delay and TDC step, the tail's drift and the train's first window,
   with the same step. Nothing in it is fitted to the transistor run's response. `agree_pct` is the
   worse of two figures over the cycles after the step: the rms difference of the DAC code's
   correction and of the oscillator period's correction from the transistor run's, each in percent
   of the transistor run's rms. On the step record of a tt run (`tests/cases/loop_step_tt.json`) the
   model reads 7.29%, and the same model with its loop opened, its oscillator gain at zero, or its
   loop gain doubled or halved reads 30.8 to 71.3% (`tests/test_loopbench_measure.py`).

`locked` is 1 only when the settling run locks and the transistor run counts every modulus and passes the three checks on its edges. The bench runs at tt, ss and ff. The logic's start sequence
(two serial divisions, 41 edges) depends on nothing analog, so those edges are clocked through at 2 GHz
from a digital source before the reference arrives (40 of them in the transistor run); only the logic
sees them.

The fits come first. The TDC fit reads 13 windows from 1.5 to 3.9 ns at the sources, clear of the
dead zone and of the over-range timer at ff. The oscillator fit picks the band nearest the spread's
centre from runs that step the band inside one transient, then measures codes 128, 512 and 896 of
that band, each from its own operating point, in one deck. A large code step inside a run would kick
vbp through the DAC's source gates and leave the frequency off for the rest of the run.

Every deck of the bench runs on one ngspice thread, one at a time, and the bench prints its
`cpu_minutes`. The transistor and fit decks use KLU; the settling deck keeps the default solver, which
needed a third of KLU's Newton iterations there. Decks with XSPICE devices keep trtol at 7
(`set xtrtol=7`). At the operating point the ring's level restorer and the TDC counter's bits are set
by initial conditions; without them the whole deck's operating point failed every stepping method at
ss.

## Layout of the tree

| Folder | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit a block, on kit devices; parents only instantiate leaves and kit cells |
| `rtl/`, `cosim/` | Loop logic in SystemVerilog and its `d_cosim` wrapper |
| `model/` | Real-number model of the oscillator, TDC and divider around the logic, the oscillator and divider in the phase domain |
| `benches/` | ngspice decks and command benches run by `signoff`, a folder a block (`tdc`, `osc`, `div`, `dac`, `bias`, `logic`, `model`, `loop`), with the block fits that the model and loop benches share in `benches/fits.py` |
| `measure/` | Measurements the benches use, with tests in `tests/` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, design-failure notes, logic reference, plots |
