# Prescaler count slipped where its delay matched a ring period

**What failed.** At the ss-low-rc crossing (ss transistors, low resistors and capacitors, 125 C, 1.71 V) the oscillator bench printed prescaler_miscounts = 1. The miscount was at band 2 (1.736 GHz), between the prescaler's falling edges at 6.612 and 15.904 ns, while band 0 at 1.993 GHz counted 16 in every period.

**Cause.** The prescaler's output follows the ring edge that toggles it by about 571 ps, within 10 ps of the ring's period of 577 to 581 ps there. Its falling edge at 6.612 ns came 10 ps before a ring edge and the one at 15.904 ns 11 ps after one, because the ring's period shrank by 4 ps as it settled. Counting ring edges between the two gave 17 for a period that held 16 ring periods, and the next period counted 16. The prescaler divided correctly.

**Fix.** Each whole prescaler period is now measured in the mean ring period inside it and rounded, so a delay that sits on a ring edge no longer moves the count, while a missed or extra toggle still moves it by one ring period. Known-answer tests cover an output whose edges land 3 ps either side of ring edges (0 miscounts, where counting edges reads 15 and 17) and an output with one half period of 9 (2 miscounts). The saved runs at tt, ss and ff gave the same figures with the new count, and the ss-low-rc run gave 0.

**Run.** `make osc-ss-low-rc` (schematic), figures taken again from its saved waveforms, and from those of `signoff sim` of the oscillator bench at tt, ss and ff.
