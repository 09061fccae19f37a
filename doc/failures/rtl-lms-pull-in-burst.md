# Gain thrown off by a pull-in that crosses the window

**What failed.** With the larger first LMS step, the gain at 0.8 GHz with spread on (logic bench, spread_800) jumped from its preset of 41.7 to 48.9 within a few cycles of the loop starting, and lock came 11 us after release instead of about 6 us.

**Cause.** The gain is adapted only while the 16-cycle mean of phi is inside the lock window, but a pull-in ramp passes through the window on its way, and for those cycles the ramp correlates with the modulator's error just as in the pull-in fault noted earlier. A step eight or four times larger turned that short correlation into a large jump.

**Fix.** The gain adapts only after the mean has been inside the window for 16 consecutive cycles.

**Run.** `benches/logic/logic.sh` with `LOGIC_CASES="stored_1200 spread_800 tdc_45ps integer_24_low integer_24"`: spread_800 locks 6.3 us after release and the gain stays within 1% of its preset through the pull-in.
