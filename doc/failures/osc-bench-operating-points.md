# Oscillator bench searched for every operating point from afar

**What failed.** Every one of the oscillator bench's 32 runs began with dynamic gmin stepping, although each was seeded with `.nodeset` values. At band 0, code 0 the search took 6256 Newton iterations and 7.4 s of CPU, about as long as the 26 ns transient after it, so the searches cost about 4 of the bench's 15.9 CPU minutes at tt (32 runs at 7.4 s).

**Cause.** The seeds came from a plain `op`, which ignores the ring's `.ic` and leaves the three ring nodes at their common midpoint (0.81 V at tt). The transient's own operating point holds the ring at its initial conditions (0 V, 0.7 vdd, 0 V), so the seeds pulled the search away from the solution it needed. Without any seed the search took 2163 iterations.

**Fix.** The operating-point deck now runs the held-ring solution at band 0 for code 0 and for code 1023, and its initial transient solutions seed every run of the same code. A band only switches the bank, so a run at another band converged in 64 iterations. The runs of one code share a deck and set the band with `alter` on the band sources, in place of `alterparam` and `reset`. At tt the bench fell from 15.9 to 12.6 CPU minutes. Of the 32 frequencies, seven moved by 0.0001 GHz, which is the printed resolution, and the prescaler counts were unchanged.

**Run.** Oscillator bench at tt, schematic, under signoff's start-up file, before the change (`signoff sim`) and after it (outside signoff, same circuits), with single runs of band 0 and band 4 to count the iterations.
