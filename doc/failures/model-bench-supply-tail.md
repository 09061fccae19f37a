# Supply shift read inside the oscillator's start-up tail

**What failed.** At ss the model bench gave a supply shift of +4.91% for band 2 at code 519 when the supply fell from 1.71 V to 1.62 V, about twice what the same ring shows once it has settled. The drift case would then have moved the model's frequency twice as far as the transistors do.

**Cause.** The shift compared a run at the low supply, measured from 15 to 19 ns after its operating point, with the fitted table at the nominal supply, whose band frequency came from a later window of the band run. After the operating point the ring's frequency falls for tens of nanoseconds while the DAC's cascode bias and dump node settle. In an 80 ns run of band 2 at code 519 at ss it read 1.2264 GHz from 15 to 20 ns, 1.1982 GHz from 35 to 40 ns and 1.2000 GHz from 75 to 80 ns. The low-supply reading carried about 2.4% of that tail and the table carried almost none.

**Fix.** Both supplies run in one deck at the same band and code, each from its own operating point and measured over the same window, and the shift is their ratio. The table's frequency at that code is printed beside them. At ss the shift is now +2.52% (1.2281 against 1.2591 GHz), and the table gives 1.2001 GHz at the nominal supply.

**Run.** Model bench at ss outside signoff, schematic, before and after the change, and a single 80 ns oscillator run at band 2, code 519 for the tail.
