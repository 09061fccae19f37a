# TDC model hangs at the over-range limit

The logic bench stopped advancing in simulated time during the first stored-calibration case at 1.2 GHz, with one `vvp` process held at full load for ten minutes.

The running ring in `tdc_model` waits for the smaller of its display tick and the time left before the 8 ns over-range limit. When the time left fell below half of the 1 fs time precision, the delay rounded to zero, the elapsed time never reached the limit and the loop spun at one instant.

The limit is now taken as reached 10 fs early, which is far below one TDC step, so every wait is at least 10 fs long.

Run: `benches/logic/logic.sh`, case `stored_1200`, on the model of commit e17d5b3 before the fix. After the fix the same case finishes in about 1.5 s.
