# Short step comparison passed a wrong loop

**What failed.** Replayed on the recorded tt transistor run, the model with its loop opened at the divider read 17% over the first five cycles after the 400 ps step and passed the 20% limit, and read 24% and 25% over six and seven. Without the oscillator's own drift at the held code, the working model itself read 25% over nine cycles after the step and failed.

**Cause.** The correction of a loop near 1 MHz builds up over several reference cycles, so over the first few cycles the opened loop moves the code almost as the closed loop does. The ring also slows by 760 ppm over the twelve cycles as its bias settles after the bypass is released, which by the last cycle lengthens the period about as much as the correction does.

**Fix.** The transistor run logs twelve cycles, nine after the step. Replayed on the tt run made with that length, the opened loop reads 39.5%, an oscillator deaf to the code 71.3%, the doubled gain 62.0% and the halved gain 30.8%, against 7.29% for the model. The model takes the drift of the oscillator alone at the stored code (tail run) as its supply-shift input, cycle by cycle.

**Run.** Transistor runs of `signoff sim signoff/devspread.toml loop --corner tt` on the working tree, schematic: the failure on a run with 16 cycles and the stored code 565, the fix on a run with 14 cycles and the stored code 567 (recorded in the test cases). Both were replayed through `benches/loop/step_model.sv` in Icarus and truncated to the cycles named.
