# Modulus 16 on the first edge after release with N registered

**What failed.** With the modulator's N taken from the triangle's register, nine loop cases of `tests/test_rtl_loop.py` failed their modulus range check with `modulus_low` at 16, while the cases near N 16 passed.

**Cause.** The register takes the configured N one edge after the selection, so the first modulus after the synchroniser releases the logic is formed from the register's reset value, 16.0, and equals the modulus's own reset value. The loop bench began its range check on that edge.

**Fix.** None in the design, since 16 lies inside the divider's range and the words from the next edge follow N. The bench's range check now starts one edge later, and its comment gives the reason.

**Run.** `python3 -m pytest -q -p no:cacheprovider tests/test_rtl_loop.py` on the working tree, before and after the bench's check was moved.
