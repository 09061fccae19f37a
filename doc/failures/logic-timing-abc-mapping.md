# Short timing run mapped the logic into ripple chains

**What failed.** `make logic-timing` read -35.0 ns of setup slack unsized and -14.5 ns after repair at commit 87dbfb2, with the worst path through carry chains of up to eight `maj3` cells in a row (0.9 ns each at ss) and a START decode that drove several hundred loads through one `nor3` cell (25.8 ns).

**Cause.** Yosys ran ABC with its default script and no timing constraints, so `&nf` mapped without a load model and nothing was buffered or sized. Most adders and the sums inside the Booth multipliers ended as ripple chains. The delay target made no difference: a single registered 24 by 24 product read -3.97 ns with `-D` from 1000 to 20000 ps.

**Fix.** The run maps with the flow's own ABC speed script (`abc_speed.script`), the platform's ABC driver (`sky130_fd_sc_hd__buf_1`) and load (5 fF), and the platform's dont-use cells, in both the mapping and the repair. The same product then reads +6.81 ns, and the logic of 87dbfb2 -7.05 ns unsized and -6.44 ns after repair, with the reading-to-DAC path worst.

**Run.** `benches/logic/logic_timing.sh` on the registered product and on `devspread_ctrl` at 87dbfb2, ss 100C 1.60 V, 20 ns on the falling edge, 5% late derate, before and after the change.
