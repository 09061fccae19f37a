# Serial target conversion delayed the first configured start

**What failed.** The first form of the TDC target conversion was a serial multiply and restoring division, 46 clock cycles from the apply to the converted target. On the reference side, between the request and `restart`, it made logic bench case `stored_1200` lock at 7.30 us after release instead of 6.84 us. Moved to `pclk` and started by the apply, it still delayed the apply by 0.46 us at the model's 100 MHz `pclk`. `search_1200_tdc_45ps` then locked at 29.96 us against 28.26 us, 40 ns inside the bench's 30 us limit, and `search_1200` measured Kdco one count higher (+1.02% against +0.05%).

**Cause.** The model writes its configuration while `rst_n` is held but its apply reaches the reference side only after the release, as a host's apply after reset would. Any cycle the conversion adds between the apply and the request moves the first configured START, and with it the bias wait, the counts and the phase of the gain's 64-update windows. One window more is 1.28 us of lock time.

**Fix.** The conversion follows the host registers instead of waiting for the apply: `target_conversion` registers t N on every `pclk` edge and takes c0 from it with a constant reciprocal, so the apply copies the converted target at once. An apply waits one `pclk` cycle only when N_TARGET or TDC_TARGET was written on the edge before. The request now leaves at the same edge as without the conversion, and both cases give their former figures (28.26 us and +0.05%).

**Run.** Logic bench cases `stored_1200`, `search_1200` and `search_1200_tdc_45ps` (`benches/logic/logic.sh`, model) with each form of the conversion, and the same cases on commit 367ab35 with the bench's target set to 1900 ps.
