# Fine step taken from a stale selection in simulation

**What failed.** With the decoder's step selected separately for each kind of candidate stage, `test_decode_parts_rebuild_the_code` found codes rebuilt from their parts that differed from the decoded code.

**Cause.** The selection was written as a function called from continuous assignments, and the function read the per-stage steps and half flags from the module rather than from its arguments. Icarus evaluates such an assignment again only when an argument changes, so a new base or sign left the selected step at its old value, while synthesis would have built the intended logic.

**Fix.** The three selections are formed in one `always_comb` block, which is sensitive to every signal it reads.

**Run.** `python3 -m pytest -q -p no:cacheprovider tests/test_rtl_units.py -k decode` on the working tree, failing with the function and passing with the block.
