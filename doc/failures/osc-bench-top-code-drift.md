# Top-code frequencies read low while the cascode bias recovers

**What failed.** At code 1023 the ring's frequency was still rising at the end of every run of the oscillator bench. A 300 ns run of band 0 at tt read 1.7136 GHz over its last 16 cycles, while the bench's 46.5 ns run of the same band read 1.7119 GHz. The frequency rose by about 0.007% every 5 ns between 30 and 100 ns, in every band.

**Cause.** The held-ring operating point leaves iring at 1.181 V, 143 mV below its running value of 1.325 V at code 1023. When the ring starts, iring charges within about 10 ns, and the charge that moves through the DAC cascodes lifts vbc from 0.5096 V to 0.5175 V. vbc then falls back with a time constant of roughly 50 to 100 ns, and the ring's frequency follows it. At code 0 the start moves iring far less, and no drift stands above the 16-cycle scatter of about 0.05%.

**Fix.** Not mended. The bench takes the code 1023 frequency over 16 cycles that begin at least 14 ns after the start, where the fast part of the tail has settled. At band 0 it now reads 1.7109 GHz, 0.16% below the settled 1.7136 GHz. The error lowers f_high_ghz and overlap_pct, so it never flatters a row. Starting iring near its running value would remove most of the kick, but that value depends on the corner and the band.

**Run.** Band 0 at code 1023, tt, schematic, 300 ns with iring, vbc, vbp, vbn and the DAC's inner nodes traced, under signoff's start-up file, against the bench's band 0 run from `signoff sim` at tt.
