# Start-up waits for ever after an unlucky reset release

**What failed.** The design review (RV-7) showed a reset release that reaches the sequencer's state before a falling edge of `ref_clk` and the division start flop after it. The sequencer then leaves START, the one-cycle start pulse is never seen by the dividers, K2 is never ready, and the loop waits in BIAS with `lol` set.

**Cause.** `rst_n` reached every flop directly, so flops on either side of the edge could leave reset a cycle apart, and the divisions were started from a one-cycle pulse that such a split could lose.

**Fix.** `rst_n` is released through a two-flop synchroniser on the falling edge, so every register leaves reset on the same edge. The dividers are held in load for as long as the sequencer is in START and run once it leaves, so they start from a level. The loop starts on the edge that completes both quotients, which keeps the start at falling edge 42 after release without a bias wait.

**Run.** The Icarus reset test (`benches/logic/logic_reset.sv`, run by `benches/logic/logic.sh`) sweeps the release across a falling edge in 50 ps steps over plus and minus 1 ns and checks that the loop starts at the expected edge every time.
