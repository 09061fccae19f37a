# Shaping ramp started inside the dead zone

**What failed.** The first ramp of the tdc bench (1.0 ns plus 5.1 ps a cycle) gave a shaping slope of 10.9 dB per decade at tt, with a residual that drifted by more than a step over the record.

**Cause.** Windows shorter than about 0.3 ns at the TDC (0.4 ns at ss) read zero, because the window gate and the switch drivers swallow such short pulses, and the code rises steeply just above that point. The ramp began about 0.3 ns above the dead zone, where the code is still bent, and the bend is low-frequency error in the spectrum.

**Fix.** The ramp starts at 1.5 ns and climbs 3 ps a cycle, with a fixed-seed dither of up to 40 ps against tones. The loop's window target of about 2 ns keeps ordinary operation clear of the dead zone. This removed the drift, but the shaping figure still misses its limit for a further reason that is not yet fixed.

**Run.** tdc bench (`make tdc-bench-tt`) and the 37 ps sweep at tt and ss (schematic).
