# Enable skew matched at tt only

**What failed.** The en and en_b drivers were resized so that both lines cross their switch thresholds together. At tt the tiny stimulus with a 20 GHz pacer then read 1.0 ps at the start and -1.5 ps at the stop (en_b after en at the thresholds), against 11.6 and 1.5 ps before the pass-gate and inverter were resized. The ramp of the signoff run read a worst skew of 1.31 ps at tt but 5.87 ps at ss (-5.6 ps at the start, 0.9 ps at the stop) and 2.86 ps at ff, against 2 ps.

**Cause.** The start edge of en comes through the pass gate's nmos into a wide pmos, and the start edge of en_b through the inverter's pmos into a wide nmos. The nmos and pmos move apart over the corners, and at ss the switch thresholds (0.69 V and 1.14 V at 1.71 V) also sit further apart than at tt (0.77 V and 1.13 V at 1.8 V), so one sizing cannot hold both starts together at every corner. Edge times at tt are 62 ps rising and 55 ps falling on en, 51 and 40 ps on en_b.

**Fix.** Each branch is now a chain of three inverters from its split node, so each edge of either line passes two pmos and two nmos edges counting the split, and en_b's chain is en's scaled to its load (see "Enable drivers drifted apart on the high-vt switch loads").

**Run.** Tiny stimulus (`benches/tdc/tdc_bench.py --stimulus tiny --pace 20e9`) at tt for each sizing, and `signoff sim signoff/devspread.toml tdc --corner tt,ss,ff` with a 1 ns maximum step (schematic).
