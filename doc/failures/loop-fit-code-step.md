# Oscillator fit with the code stepped inside one run

**What failed.** To save operating points, the oscillator fit was changed to step band and code inside one run. At tt the frequency at code 896, measured 5 to 17 ns after a step from code 128, read 1.299 GHz against 1.315 GHz from a run of its own, and the fitted gain fell from 350 to 330 kHz per LSB.

**Cause.** A step of 768 codes moves the drains of many DAC units at once, and the charge couples through their source gates onto vbp. With the bypass off, the vbp filter (about 2 MOhm and 30 pF) holds that kick for tens of microseconds, so the current stays off its settled value for the rest of any run.

**Fix.** Only the band search steps inside a run (band steps read within 0.2% of separate runs, enough to pick a band). Each code of the curve starts from its own operating point, in one deck that alters the code between transient runs so the netlist is parsed once. The logic moves the code a few LSB a cycle in lock, so the kick does not arise there, but a counted gain calibration that jumps between codes 128 and 896 will see it.

**Run.** Oscillator fit of the loop bench at tt, schematic, against the six single-setting runs of the signoff run of the previous tree.
