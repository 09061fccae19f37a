# Tone gain lost to the line taken out before it

**What failed.** With 400-cycle windows, the model bench read a known gain of 0.7 at 250 kHz as about 0.63, and the error fell only slowly with longer windows (0.5% at 625 kHz over 800 cycles).

**Cause.** The reading took a fitted line out of the reference and output phase first and then correlated each with the tone. Over two or three tone periods a sine is far from orthogonal to a line, so the line fit removed part of the tone, and it removed a different part of the output's tone than of the reference's because their phases differ.

**Fix.** The offset, the line and the tone's cosine and sine are fitted together by least squares, and the gain is the ratio of the two fitted phasors. A known gain now reads exact to rounding over any window of one period or more.

**Run.** `tests/test_model_bench_fit.py`, known gains at 250 kHz, 625 kHz and 1 MHz over 400 and 800 cycles, before the fix.
