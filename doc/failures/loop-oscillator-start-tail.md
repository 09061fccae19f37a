# Oscillator start-up tail in the loop bench at ss

**What failed.** At ss the transistor run did not start in lock: its first readings were 0.33, 0.57 and 0.41 output periods late and growing by about 0.15 periods a cycle. The oscillator at the settled code ran at 1.1865 GHz from 35 ns on, against 1.1998 GHz in the fit.

**Cause.** After the operating point the ring takes tens of nanoseconds to settle its frequency: at ss it fell from 1.201 GHz at 15 ns to 1.1865 GHz at 35 ns, at tt from 1.2024 GHz at 15 ns to 1.1999 GHz at 25 ns. The fit measured the curve from 15 to 27 ns, inside that tail, and the transistor run measured the period it predicts from inside it too, once its alignment was moved to 24 ns.

**Fix.** The curve's operating points each run 40 ns before their 12 ns measurement, and the transistor run aligns at 44 ns again. The band choice keeps its 15 ns start, since it needs only to pick a band.

**Run.** Loop bench at ss (`signoff sim`) and at tt outside signoff, schematic; frequency read in 10 ns windows from the transistor run's oscillator trace.
