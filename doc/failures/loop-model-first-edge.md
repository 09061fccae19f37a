# Settling model one row late

**What failed.** The first model run of the loop bench disagreed with the settling run by 95% over the span after the step, with jumps of one output period in the model's cancelled error. Its e_q column trailed its edges by one cycle: row k held the e_q that the settling run logged in row k - 1.

**Cause.** The model's logic clock is the OR of the reference and the start clock, both declared low. Icarus takes the first evaluation of that net at time 0, from x to 0, as a falling edge, so the log's edge count started one ahead and every row was labelled a cycle late. In ngspice the co-simulation sees no such edge. The co-simulation wrapper itself could not be used in Icarus to avoid a second copy of its log, because Icarus evaluated its nested automatic range checks with the arguments of an earlier call and rejected the configuration file (spread 1 read against the range of n).

**Fix.** The model's log counts falling edges only after time 0, and the testbench instantiates the controller with the wrapper's register values as plusargs. Over the settling run at tt of the signoff run at 556acf7 the model then agreed within 3.7% over 1.3 us, and the loop bench's test runs the model against itself (under 1%) and against a doubled TDC step (over 20%).

**Run.** Loop bench model run (`benches/loop/settling_model.sv`, Icarus) against the tt settling log of the signoff run at commit 556acf7, schematic TDC.
