# Delay cell stopped the slow-corner run

**What failed.** The short tdc bench at ss aborted after about 370 ns of simulated time.

**Cause.** The reset delay of the two phase flops was a sky130_fd_sc_hd__dlygate4sd3_1. ngspice stopped with a fatal BSIM4 parameter check on that cell's 0.42/0.5 um hvt pfet (model bin 46) at 125 C.

**Fix.** The delay is two sky130_fd_sc_hd__buf_1 in series, which still gives a reset pulse wide enough for both flops. The short bench at ss then ran to the end.

**Run.** Short tdc bench (`benches/tdc/tdc_bench.py --stimulus short`) at ss (schematic).
