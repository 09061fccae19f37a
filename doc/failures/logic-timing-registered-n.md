# Setup still open after the modulator's N was registered

**What failed.** With N and the excitation flag taken from registers and c0 moved into the target's sum, the configuration flag no longer reached `canceller.target_ahead`, but `make logic-timing` still read -1.12 to -1.73 ns unsized and -0.87 to -1.34 ns after repair (runs r9 to r12 of the loop logic timing document). The worst path moved between the loop filter's step multiples, the reading to K2 y and the integral, and the reading to `canceller.row_used`, and groups whose logic had not changed, such as the serial dividers' remainders, fell as far as -1.13 ns.

**Cause.** ABC maps the whole netlist again for any change and takes the adders it finds off its own critical path as ripple chains, so most groups end within about a nanosecond of the worst one and their order follows the mapping rather than their logic. The band search also kept three carry chains in series (the count's difference, its magnitude and the comparison with the kept distance), 20.1 ns in r13.

**Fix.** The decoder's step choices, which load the sign and valid flops 180 times besides the loop filter's and the phase error's rows, take kept copies of those flops of their own (r13, -0.49 ns, worst at the band search), and the band search compares the signed difference with the kept distance as two sums, so one carry chain follows the count (r15, +0.41 ns unsized and after repair). The same logic without the copies read -1.67 ns (r14), but one pair of runs does not separate their effect from the mapping's scatter.

**Run.** `benches/logic/logic_timing.sh` (the script of `make logic-timing`) on copies of the working tree's sources after each step, ss 100C 1.60 V, 20 ns on the falling edge, 5% late derate, synthesised netlist without placement.
