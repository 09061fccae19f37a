# Oscillator fit ran with the vbp bypass on

**What failed.** With the new start the transistor run read 82, 72 and 62 TDC steps in its first cycles, a drift of about 250 ps a reference cycle. At the settled code 607 the transistor oscillator ran at 822.3 ps (1.216 GHz), where the fit had 833.7 ps.

**Cause.** The fit decks held the vbp bypass on, so the bias generator's boost copy was joined to vbp for the whole run, while in the loop runs the logic turns the bypass off at its first start edges and the 2 MOhm filter, with about 1 nF of DAC gates, then holds vbp at its operating-point value. The two bias states differ by 1.4% in frequency. With the bypass held off from the start the fit read 817.0 ps, 0.65% the other way, because the operating point then has no boost either.

**Fix.** The fit deck drives the bypass as the logic does in a stored-calibration start, on through the operating point and off at 3 ns. Band 3 at code 607 then ran at 822.5 ps, against 822.3 ps in the transistor run.

**Run.** Oscillator fit deck of the loop bench at band 3, code 607, tt, schematic, against the transistor run at tt, outside signoff.
