# Long time steps buried the shaping

**What failed.** With the timer on a poly resistor, the tdc bench was run with a 1 ns maximum step so that the hold would be cheap. Without help the truncation error never rejected steps of 100 ps and more across the edges of en and en_b and across the running ring, and the ramp at tt read a code residual of 0.95 steps rms and a shaping figure of 2.9 dB per decade. A pacer was then added outside the circuit (a 1 pF capacitor driven by a 10 GHz sine that a bench-side gate switches on from 0.6 ns after each reference edge to 1.3 ns after the divider edge), which held the step near 13 ps while the ring ran. The signoff run of the tdc bench with it still read 2.45, 3.72 and 0.01 dB per decade at tt, ss and ff, with 0.41 steps rms of white error at tt from the spectrum fit, in 22 to 26 CPU minutes a corner.

**Cause.** Two errors, each new in every reading and so not shaped. Inside the window the long steps misplace the switch edges and the ring's progress. After the stop the held nodes still settle for a while, and steps of hundreds of picoseconds integrate that settling wrongly, which moves the phase that the next window starts from. Runs of 64 ramp readings at tt gave these white errors (steps rms): 0.172 with a 50 ps maximum step and no pacer, 0.064 with 50 ps and the pacer, under 0.01 with 100 ps and the pacer, and 0.331 with 200 ps and the pacer.

**Fix.** The bench uses a 100 ps maximum step with the pacer. The 64 readings with these settings fitted 0.309 steps rms of shaped error (0.289 for ideal uniform quantization) and no white error, in 6.7 CPU minutes, so the bench costs more CPU time than it did with a 50 ps step and no pacer.

**Run.** tdc bench (`benches/tdc/tdc_bench.py --stimulus ramp`) at tt with a 1 ns maximum step and no pacer; `signoff sim signoff/devspread.toml tdc --corner tt,ss,ff` with the pacer and a 1 ns maximum step; 64 ramp readings at tt with each setting above (schematic).
