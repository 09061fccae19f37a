# Oscillator bench dropped its solver option

**What failed.** With `option method=trap klu` in the oscillator bench's control section, every one of its 32 runs still reported the SPARSE solver in its log. The figures were those of the default solver, and the change did nothing.

**Cause.** Each run of the bench sets the band and code with `alterparam` and then `reset`, and `reset` drops options that the control section's `option` command set.

**Fix.** The options are a `.options method=trap klu` line in the netlist, which `reset` keeps. At tt the range figures then moved by at most 0.0001 GHz (f_low 0.5058 to 0.5059 GHz), and the prescaler counts were unchanged.

**Run.** Oscillator bench at tt, schematic, under `signoff sim`, before and after the change.
