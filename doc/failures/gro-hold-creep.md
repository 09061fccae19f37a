# Stopped ring nodes crept with the switches at the rails

**What failed.** At ss one ring node frozen in mid-swing moved by 60 mV in 20 ns of hold and crossed the readout buffer's threshold, so the state read at the falling edge of ref_clk differed from the state the next window started from.

**Cause.** The gating switches sat between the rails and the stage devices. A stopped stage kept charging its output from its own inner node through inputs that were themselves frozen part way, so it went on switching very slowly.

**Fix.** The switches sit between the stage devices and the output, so a stopped output sees only two devices that are off. The same deck then showed at most 16 mV on any node over 21 ns of hold and no buffer output changed. Moving the switches cost speed, which a second skip input and lvt pull-downs won back.

**Run.** Hold deck of the ring alone, en and en_b from kit buf_8 cells, stopped at four times 7 to 10 ps apart, at ss (schematic, outside signoff).
