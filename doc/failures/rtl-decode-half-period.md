# Ring phase off by half a period after one misread stage

**What failed.** With one stage of the frozen ring read wrongly, the decoded phase was off by 15 steps (half a ring period) whenever the wrong stage was s0, and by 14 steps when a run of three candidates straddled stage 0.

**Cause.** The half of the ring period was taken from s0 alone, and s0 is only right for the clean state with the edge where the decode placed it.

**Fix.** The level at the chosen edge is taken as the majority of the three stages 6, 7 and 8 places ahead of it (the middle one inverted), which lie far from any misread near the edge. The half period then follows from that level and the parity of the distance to stage 0. For a clean state the result equals the s0 rule.

**Run.** `test_decode_single_misread_moves_one_step` in `tests/test_rtl_units.py` flips every stage at 63 phases. Before the fix the largest error was 15 steps, after it one step.
