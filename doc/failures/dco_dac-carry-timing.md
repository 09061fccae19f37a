# Switch timing at the major carries

**What failed.** With the dump node already held at the output voltage, a step across a major carry and back still moved 46 to 72 fC more or less output charge than an ideal one-code step at tt, ss and ff (table below). At 2 mA into the ring that is about one TDC step of phase, so a code that settles at the carry dithers across it with spread off.

**Cause.** Three effects added up.

- The drivers were scaled with each bit's switch count, so the kit buffer on bit 9 drove about twelve times the input load of bit 0 and bit 9 switched about 100 ps after bits 0 to 8. That part changes sign with the direction of the step.
- A unit always moves to the output on a rising code edge and to the dump on a falling one, and the kit buffer rises about 35 ps faster than it falls at mid-supply. Any difference between the two directions moves the 400 uA swapped at 511/512 for that long, with the same sign in both directions.
- The dump node was softer than the ring's top node (a diode at 0.4 mA and 1 pF, against the ring's 6 pF). The switch gates inject about equal charge into both nodes, so the dump dipped further, and the units that were connected to both sides during the overlap sent more of their current to the dump. At ss (125 C, lower diode gm) this alone gave about -30 fC.

**Fix.** Every bit now has the same driver. Its code line feeds 16 input stages, one for every 32 units, with dummy stages where the bit has fewer units, and each switch gate line has one driver for every 32 units, with dummy gates on bits 0 to 4. The dump gate is driven from the input stage and the output gate through one more inverter. The input stage (nfet 0.63 um, pfet 0.84 um) and that inverter (nfet 0.42 um, pfet 2.52 um) are skewed so that a unit reaches the output after a rising edge as soon as it reaches the dump after a falling one. The drivers still pull down fast and up slowly, so each unit connects to its new side before it leaves the old one. A 12 pF capacitor now holds the dump node. The dac bench's stand-in for the ring's top node carries the ring's 6 pF decoupling capacitor, because the split of the switch charge depends on it.

| Carry charge, largest over 255/256, 511/512, 767/768 | tt | ss | ff |
|---|---|---|---|
| Previous DAC, ring stand-in with 6 pF | 52.9 fC | 72.5 fC | 45.6 fC |
| Previous DAC, stand-in without the capacitor | 50.7 fC | 63.9 fC | 45.9 fC |
| This DAC, ring stand-in with 6 pF | 3.8 fC | 4.1 fC | 5.9 fC |
| This DAC, stand-in without the capacitor | 8.4 fC | 15.0 fC | 3.4 fC |

Mismatch brings part of the error back. Over the 8 samples at tt the figure reads 3.5 to 12.8 fC. In one sample every carry read negative in both directions (down to -12.8 fC), as an offset between the dump and the output would give, and in another only the 511/512 rise read high (10.8 fC), as a late bit 9 would give. The balance rests on equal loads, so the layout must keep every 32-unit gate line and every input stage alike, and the skew that matches the two directions is set for sky130_fd_sc_hd__buf_2 driving each code line. A cross-coupled pair between the two gate lines of each driver was tried first to align them. It settled at the wrong state in some operating points and gave up to 92 fC, so it was dropped.

**Run.** benches/dac/dac.sp on the schematic: three transients of 210 ns from the operating points at 255, 511 and 767, gear with a 1 ns maximum step, trtol 1 and reltol 1e-4. With trap the probe current rang by up to 0.1 mA between steps and the integral followed the ringing. With the default reltol the figures were up to 3 fC off at tt, and with reltol 1e-4 they agree within 0.1 fC with a 10 ps maximum step. This DAC with the 6 pF stand-in comes from `signoff sim` at tt, ss and ff without mismatch and at tt over 8 mismatch samples. The previous DAC and the runs without the capacitor are the same deck outside signoff with signoff's start-up file, without mismatch. The oscillator bench at tt (outside signoff) gave the same range as before the change: 0.5059 to 1.7119 GHz, 65.7% band overlap.
