# Oscillator operating points at ss

**What failed.** At ss the model bench's curve deck never found the operating point of its first run, band 2 at code 128. Dynamic gmin, true gmin and source stepping failed with KLU, and the transient operating point was still running after seven CPU minutes, when the bench was stopped. The band run of the same bench, which starts at band 0 and code 512, converged at ss.

**Cause.** The ring's output is held low at the operating point, so every load that it clocks is static. The keeper latches of the four 2/3 cells, the slaves of the divider's holding register and the third stage of every TSPC flop in the divider and the prescaler can then sit high, low or between, and the search met a near-singular matrix. Whether Newton found its way out depended on rounding. The loop bench's curve deck at band 2 and code 128 converged at once, while the model bench's deck, whose only difference was the supply written as `1.71` instead of `{vdd}`, failed every method. Written as `{1.71}` it converged at once, and as `1.7100000001` after gmin stepping.

Earlier attempts are kept for the record. With the circuits of commit bf7cc56, runs reduced to their operating point failed at codes 128 and 129 in bands 2 and 8 and converged at codes 127, 512, 896 and 897, so the curve was moved to codes 127 and 897. With the circuits of commit 09669f9 a deck of band 2 alone failed at code 127 and at code 897 followed by 127. Seeding the curve deck with the band run's operating point as `.nodeset` values did not help.

**Fix.** The oscillator decks of the model bench set initial conditions on the stored nodes of the loads, as the loop bench does for the TDC counter: each 2/3 cell's `out_b`, `state_b` and `modout_b` and the retiming flop's `q_b` at vdd, the holding register's slaves at the inverse of the modulus on their inputs, and each prescaler stage's `toggle_b` at vdd. Every flop output then starts low and the divider starts from a defined word.

**Run.** The curve deck reduced to a 20 ps transient, schematic, under signoff's start-up file. With the initial conditions, band 2 at codes 127, 128, 512 and 897, band 8 at codes 127 and 897 and band 0 at code 512 converged at ss after dynamic gmin stepping, in 4 to 10 s each. The two-run curve decks (bands 2 and 8, codes 127 then 897; bands 3, 8 and 5, codes 128 then 896) converged at ss, tt and ff, at ff after true gmin stepping in one operating point. The whole bench at commit c58f7d9 then ran at ss outside signoff (as `make modelbench-ss` runs it, under signoff's start-up file), with the model fitted on schematic block runs, and read bw_mhz 0.918 and peaking_db 1.53.
