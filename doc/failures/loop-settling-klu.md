# KLU doubled the settling run's time

**What failed.** With `.options klu` in every loop-bench deck, the settling run took about 10 s of CPU for each reference cycle, slower than before the change.

**Cause.** On this deck, which holds the receiver and the TDC on transistors and two `d_cosim` instances, KLU took 3.3 times the Newton iterations of the default solver for the same timepoints (52901 against 15974 over the first 245 ns at tt, with trtol kept at 7). The oscillator and TDC fit decks, which have no XSPICE devices, ran about as fast with either solver, and KLU found their operating points sooner.

**Fix.** The settling deck keeps the default solver; every other loop-bench deck uses KLU. The first 245 ns at tt took 48.5 s with the default solver and trtol 7, 97 s with KLU and trtol 7, and 97 s with the default solver and trtol 1. The DAC codes of these runs were identical through the first ten analog cycles, and the TDC differences agreed within one step, the expected quantization of a reading whose edges move by a fraction of a step.

**Run.** Settling deck of the loop bench at tt, schematic, cut to 245 ns, run under signoff's start-up file outside signoff.
