# No K2 keeps the bandwidth inside its limits over the gain tolerance

**What failed.** With a = 23/64 and Kf = 58, K2 was lowered from a numerator of 73700 to 66200 to centre the bandwidth (the design review, RV-8). The model then gave a -3 dB point of 0.723, 0.911 and 1.230 MHz for loop-gain errors of -20%, 0 and +25%, so the -20% point fell below 0.75 MHz.

**Cause.** The -3 dB point grows faster than the loop gain, and with about two reference periods of delay in the model the two outer points lie 1.70 times apart, against the 1.67 that 0.75 to 1.25 MHz allows. A K2 change moves both points together and cannot narrow that ratio.

**Fix.** Kf lowered to 48, which narrows the ratio, and the filter pole raised from 8.1 to 16.5 MHz (a = 8/64), which keeps the peaking at -20% under 2 dB. K2 was then set from the model's figures to centre the two outer points in the limits.

**Run.** `make model-response` (model, default oscillator table, 30 ps TDC, 1.2 GHz, spread off), at each setting.
