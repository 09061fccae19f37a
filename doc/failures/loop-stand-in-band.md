# Stand-in stopped on a band it had not been fitted for

**What failed.** One settling run ended at 43.5 ns with the behavioural oscillator reporting band 0, while the logic's own log showed band 3 on every row. A 150 ns rerun of the same deck saw band 3 throughout.

**Cause.** Not found. The stand-in sampled its band input inside its free-running loop, and the band reaching it once read as 0 in that run only.

**Fix.** The stand-in no longer reads the band. The bench checks the band in the logic's log instead and fails a run where any row leaves the fitted band.

**Run.** Settling run of the loop bench at tt, schematic, outside signoff.
