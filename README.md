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
signoff/devspread.toml` in a clean clone of this tree, the run that `.ci/run` makes. All figures come
from schematics (no block is drawn yet) or from the real-number model; none comes from an extracted
layout. The closed loop on transistors uses the specification's two-run form (see
[Closed loop](#closed-loop)).

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest covered frequency | at most 0.796 GHz | 0.506 | 0.459 | 0.574 | osc bench, schematic |
| Highest covered frequency | at least 1.2 GHz | 1.712 | 1.581 | 1.868 | osc bench, schematic |
| Band overlap | at least 25% | 65.7 | 62.9 | 69.0 | osc bench, schematic |
| Prescaler miscounts at each band top | 0 | 0 | 0 | 0 | osc bench, schematic |
| DAC DNL at the major carries, 8 mismatch samples | at most 1 LSB | 0.50 | | | dac bench, schematic |
| DAC carry charge, largest over 255/256, 511/512 and 767/768 | printed, no limit | 3.5 to 12.8 fC over the 8 samples | | | dac bench, schematic |
| TDC raw step | at most 45 ps | 24.29 | 32.16 | 18.78 | tdc bench, schematic (not yet extracted) |
| TDC error spectrum slope | 17 to 23 dB/decade | 13.40 | 9.87 | 14.41 | tdc bench, schematic; unmet |
| TDC enable skew at the switch thresholds | at most 2 ps (own budget) | 1.33 | 6.08 | 2.93 | tdc bench, schematic; unmet at ss and ff |
| Divider miscounts, moduli 14 to 26 at 1.32 GHz | 0 | 0 | 0 | 0 | div bench, schematic |
| Bias start-up, 10 ns and 100 us ramps | at most 2 us | 0.73 | 0.74 | 0.72 | bias bench, schematic |
| Settling run locks, cancelled error judged | 1 | 1 (b) | 1 (b) | 1 (b) | loop bench settling run: schematic receiver and TDC, behavioural oscillator and divider |
| Transistor run starts in lock, counts and corrects | 1 | 1 (c) | 1 (c) | 1 (c) | loop bench transistor run, schematic |
| Closed loop locks (both runs) | 1 | 1 | 1 | 1 | loop bench, two-run form |
| Analog power in lock at 1.2 GHz | at most 35 mW | 9.19 | | | loop bench transistor run, schematic (8.66 at ss, 9.81 at ff, printed) |
| Logic bench failures | 0 | 0 of 26 | | | logic bench around the model |
| Outputs unknown after reset | 0 | 0 | | | logic bench, Icarus reset test |

(b) The lock flag rose 0.86 us after the first reference edge at tt and at ss and 0.84 us at ff, and the
cancelled error stayed within -15.8 and +21.4 ps (tt), -24.3 and +20.5 ps (ss) and -17.5 and +22.9 ps
(ff) of its mean over the last 32 cycles.
The DAC code settled at 562 in band 3 at tt (fitted gain 348.8 kHz per LSB, TDC step 24.85 ps) and at
525 in band 2 at ss (327.1 kHz per LSB, 33.26 ps). At ff it settled at 707 in band 5 (338.5 kHz per LSB, 19.81 ps). The lock transient of the tt run is
`doc/plots/lock_transient.png`.
(c) Readings before the step within 0.016 (tt), 0.125 (ss) and 0.094 (ff) output periods of the
target, the predicted divider edge 2.2, 0.4 and 5.3 ps from the simulated one, every one of the 7
divisions counted the modulus the logic sent, and after the 400 ps step (reading -0.49, -0.64 and -0.71
periods) the DAC code moved down.

The loop bandwidth and peaking come from the model bench, which is built (`benches/model.py`) but not
yet a bench of this configuration. Run outside signoff at tt on the model fitted to schematic block
runs, it read 0.931 MHz and 1.52 dB, the worst of 0.8 GHz and 1.2 GHz with spread and N = 24 without
(`make modelbench-tt`). `make model-response` on the model with its default table gives 0.750, 0.952
and 1.243 MHz at loop-gain errors of -20%, 0 and +25%. The DAC carry charge at ss and ff, from
`signoff sim` without mismatch, is 4.11 and 5.87 fC (3.75 fC at tt).

Jitter, supply-induced jitter and duty, lock time with band search, spread depth, the spur, the model's
agreement with the transistors and the logic's flow figures have no bench in the configuration yet.

The same run took 56.6 minutes of wall time on 8 cores, with `make deps` and the 460 measurement and
unit tests before it, against the project's own bound of 45 minutes (the own row `bench_cpu` on the
pending list). Each bench prints the CPU minutes of its corner:

| Bench | tt | ss | ff |
|---|---|---|---|
| osc | 13.2 | 13.3 | 18.2 |
| tdc | 30.8 | 29.5 | 32.8 |
| div | 9.62 | 9.31 | 11.0 |
| bias | 0.70 | 0.75 | 0.68 |
| dac, each of 8 samples | 0.22 to 0.28 | | |
| loop | 32.4 | 31.1 | 38.9 |
| logic | 2.43 | | |

The loop's minutes are the fits (about 6), the settling run (7.8, 6.6 and 11.2 minutes of wall time)
and the transistor run (16.9, 17.7 and 18.3 minutes, about 26 steps a second, so the full 3 us run would
take about 195 minutes a corner). The machine ran eight bench jobs at once, so these minutes are higher
than a bench alone takes.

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
| `make modelbench-tt` (`-ss`, `-ff`) | Runs the model bench at a corner outside signoff: block fits, then bandwidth and peaking from the fitted model |
| `make model-response` | Closed-loop response of the model with its default table at loop-gain errors of -20%, 0 and +25% |
| `make logic-timing` | Short synthesis (the flow's ABC speed script) and timing run of the reference-domain logic with the slow library and a 5% derate |
| `make tdc-restart`, `make tdc-nodes` | Unshaped error of the stopped and restarted ring, and its inner-node capacitances |
| `make dac-carry` | Carry charge of the DAC at tt, ss and ff outside signoff |

`bash .ci/run` is what CI runs: it checks the machine's tools and calls `make test`.

## Closed loop

In the signoff run above, the whole loop on transistors at tt advanced about 15 ns of simulated time a
minute on one core (26.6 steps a second, 17.1 minutes for the transistor run), so the 3 us run would
take about 196 minutes a corner, far above the 30 minutes the specification allows. The loop bench
therefore uses the two-run form, and prints its own steps per second and the estimate of the full run:

1. The settling run holds the reference receiver and the TDC as transistors and the logic in
   `d_cosim` (Verilator), with the oscillator and divider as a behavioural stand-in
   (`benches/loop/dco_divider_stand_in.v`, Icarus in `d_cosim`) fitted by the same bench at its corner.
   It starts from stored calibration at 1.2 GHz with spread on and a 400 ps reference phase step. The
   stored gain is the one fitted on the TDC, marked as coming from a settled lock. The run stops 36
   reference cycles after the lock flag rises (at most 110 cycles), and `settling_locked` is judged on
   the cancelled error (the reference-to-divider time error less e_q times the output period) over the
   last 32 cycles.
2. The transistor run holds every analog block as transistors, starts at the settled code, and runs
   one closing cycle and ten cycles in lock. The divider runs from power-up, and each of its edges
   opens a TDC window that only a reference edge closes, so the run pauses at the first divider edge
   after the logic's digital start edges and places the reference against it. A first edge 0.5 ns
   later, the start sequence's last, closes that window while the logic still ignores the TDC. The
   train from the second edge on leads the predicted next divider edge by a lead that reads the
   loop's target (fitted on the TDC at the corner), and its first reading is the logic's base. The
   readings before the step must lie within a quarter of an output period (`transistor_start_phi`),
   every division must count the modulus the logic sent (`transistor_count_errors`), and after the
   400 ps step at cycle 3 the DAC code must move the way the first reading in range asks
   (`transistor_sign_ok`). It also gives `power_mw`.

`locked` is 1 only when both runs pass. The bench runs at tt, ss and ff. The logic's start sequence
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
| `model/` | Real-number model of the oscillator, TDC and divider around the logic |
| `benches/` | ngspice decks and command benches run by `signoff` |
| `measure/` | Measurements the benches use, with tests in `tests/` |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |
| `doc/` | Design review, design-failure notes, logic reference, plots |
