# Tone runs beyond the lock detector's threshold

**What failed.** Every tone run of the model bench raised the model's assertion "lock asserted while the cancelled error stays beyond half a period" (spread_800, spread_1200 and integer_1200 at tt), and the bench still printed bw_mhz and peaking_db from those runs, because `run_case` read no assertion count. The lock flag was low at the end of 6 of 11 tone windows in spread_1200 and in integer_1200.

**Cause.** Every tone had the same peak frequency deviation of 0.2%, so its reference phase amplitude ran from 0.17 output period at 1.5 MHz to 3.1 periods at 125 kHz (N = 24). The cancelled phase error reached 0.23 to 0.77 period, largest between 250 and 500 kHz, where the error transfer is already near 1 while the amplitude is still large. Such tones also compress the response: they read the spread-off peaking as 1.5 dB, while tones that keep the error under 0.3 period read 3.5 to 3.8 dB on the same loop.

**Fix.** Every model run now reads the assertion count from the log (a missing or unreadable count fails the bench), prints it, and a run with any failed assertion gives no figure. A tone's reference phase amplitude is 0.12 output period divided by a bound of the error transfer, (f / 300 kHz)² capped at 1.2, and a tone window whose peak cancelled error reaches 0.3 period gives no figure.

**Run.** `signoff sim signoff/devspread.toml model --corner tt`, working tree, model fitted on schematic block runs, before and after the fix. The peak errors above come from the traces of the run before the fix.
