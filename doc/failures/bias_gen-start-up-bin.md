# Start-up pull-up has no model at ss

**What failed.** The first cut of bias_gen used a 0.42/20 um pfet as the weak pull-up of the start-up circuit. At ss the kit's binned pfet model rejects that geometry (`Fatal: Pclm = -0.00102272 is not positive`), so no ss run of the bias could start.

**Cause.** The kit's ss parameter set gives a negative pclm for that width and length bin. The tt and ff sets accept it.

**Fix.** The pull-up is now 0.42/15 um, which every corner accepts and which still carries well under 1 uA.

**Run.** DC operating point of bias_gen with dco_dac at ss (schematic, block run outside signoff). Every device geometry of the three blocks was then checked at tt, ss and ff with a one-line operating point.
