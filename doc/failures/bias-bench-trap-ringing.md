# Start-up bench current alternated between time points

**What failed.** In the first start-up bench the DAC current read 2.6% low while byp was high, and the output, cascode and switch currents of the same unit did not agree.

**Cause.** With a 200 ns largest step the trapezoidal integration rang on the large vbp and vbc capacitances, so successive time points alternated by about 5% around the true value.

**Fix.** The bench limits the step to 20 ns. The averages taken for the final current were already immune, but the crossing times were not.

**Run.** benches/bias/bias.sp at tt, schematic, with the currents of the base source, cascode and switch saved at every point.
