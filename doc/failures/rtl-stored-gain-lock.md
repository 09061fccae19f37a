# Settling run without lock after the settled-gain rule

**What failed.** With lock waiting for a settled gain, the loop bench's settling run at tt (schematic TDC, behavioural oscillator, stored calibration with the gain fitted at the corner) did not set the lock flag in its 110 cycles, and `settling_locked` read 0 at tt and ss. Run to 300 cycles, the larger first LMS steps took the gain from 33.5 to 35.3 and down to 29.9 before it settled at 31.5, and lock came at cycle 176.

**Cause.** A stored-calibration start treated the stored gain as a preset: it took the larger first steps and had to pass a 64-update window before lock. During pull-in the modulator's error is a slow ramp at the top of the triangle, so the larger steps walked the gain away from a value that was right from the start.

**Fix.** The stored calibration carries `cal_gain_settled`. A stored gain read from a settled lock starts settled and adapts at the normal step; a stored gain without the bit is still treated as a preset, as the logic bench's cases with presets 30% off do. The loop bench sets the bit, since its gain is the one fitted on the TDC at the corner. Lock then came at cycle 45 at tt, as before the rule.

**Run.** Settling deck of the loop bench at tt (schematic TDC at the committed tree before this change, fits taken from the same run), 110 and 300 cycles; `tests/test_rtl_units.py` checks the settled start and the normal step.
