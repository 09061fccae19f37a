# TDC fit windows inside the dead zone at ss

**What failed.** At ss the loop bench stopped in its TDC fit: the first six readings were all ones, a ring state with no travelling edge, and the fit could not decode them.

**Cause.** The fit's warm-up and first windows were 1 ns at the sources, about 0.5 ns at the TDC after the receiver and the divider buffer. At ss such a window is too short for the window gate to open the ring's switches, so the ring kept its power-up state (every node near vdd) until a longer window came. The tdc bench never saw this because its windows start at 2 ns.

**Fix.** Warm-up windows of 2 ns and fitted windows from 1.5 to 3.9 ns, which keeps every window clear of the dead zone and of the bend of the code just above it, below the over-range timer at ff (4.65 ns), and still brackets the loop's 2 ns target.

**Run.** Loop bench at ss (`signoff sim signoff/devspread.toml loop --corner ss`), schematic; the failing state was read from its fit deck rerun with the window gate's nodes saved.
