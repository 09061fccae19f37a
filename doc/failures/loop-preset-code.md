# Stored code set for the spread's centre

**What failed.** In the settling run the phase error stayed near half an output period for about 60 reference cycles before the loop pulled it in.

**Cause.** The stored code was taken for the centre of the triangle (0.25% below 1.2 GHz), but the triangle starts at its top, so the oscillator began 8.6 LSB (0.25%) slow and the integral path needed about 80 cycles to make up the difference.

**Fix.** The stored code is the one for 1.2 GHz, where the spread starts. The same run then settled the 400 ps step in about 25 cycles and set the lock flag 0.9 us after the start.

**Run.** Settling run at tt from the loop bench, schematic, outside signoff.
