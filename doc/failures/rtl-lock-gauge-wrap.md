# Step gauge read the reference period one sweep step long

**What failed.** The first build of the step measurement gave 9.28 raw steps per output period at 1.2 GHz with a 45 ps step, where 18.5 was expected, and after the first fix 18.8 instead of 18.5 in the model's ss lock runs.

**Cause.** Two faults. The quotient was taken at the edge where the serial divider raises its ready flag, which is the edge that forms its last bit, so the value was the one before the last shift, half the result. The period itself counted C sweep steps between the first readings of two runs, but one reference cycle in each sweep has no divider edge, so only C - 1 steps lie between them and the period came out one step (about 25 raw steps at 45 ps) long.

**Fix.** The quotient is taken a cycle after the ready flag, and the period is (C - 1) D/m + c1 - c2. The same run then measured 18.55 against 18.52, and the step gauge's unit bench checks the gain within 1.5% for steps of 18.8 to 45 ps.

**Run.** One lock run of the model bench at ss with `+tdc_step_ps=45` (N 24, reference 0 ns later, oscillator at phase 0) on a Verilator build of the working tree with a print of the gauge's values added outside the tree, model fitted on schematic block runs, with the fits of `signoff sim signoff/devspread.toml model --corner ss`.
