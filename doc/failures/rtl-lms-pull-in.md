# Cancellation gain dragged off during pull-in

**What failed.** At integer N (1.2 GHz, spread off) the gain g fell from its preset of 27.8 to 14.3 within 120 cycles of the loop starting, and the loop took far longer to settle.

**Cause.** At integer N the excitation sequence +1 -1 -1 +1 gives e_q = 1, 0, -1, 0, and a steadily ramping phase error correlates with its sign, so the sign-data update has a bias proportional to the ramp. The first gate (|phi| below 2 periods) let the whole pull-in through.

**Fix.** The gain is updated only when the 16-cycle mean of phi is inside the lock window (the same test that counts towards lock) and the sample itself is within one period.

**Run.** `tests/cases/rtl_tb_loop.sv`, default case with `+trace=1`. After the fix the gain stays within 15% of its preset during pull-in and ends within 0.5% of the true value (case `integer_1200` of `tests/test_rtl_loop.py`).
