# Count still rippling 0.6 ns after the stop

**What failed.** The short tdc bench counts changes of q0 to q4 from 0.6 ns after each stop to the next start, which must be none. It read 8 at ss, 9 at ss, -40 C and 1.71 V, 11 at ss with the low resistor and cap corners, and 4 at ff, 125 C and 1.71 V, and none at tt, ff and ff with the high resistor and cap corners. The ramp at ss, read the same way afterwards, gave 112 in 260 holds.

**Cause.** Every change counted was the end of the count's own ripple after the last rise of s0, not a change in the hold. The latest came 1.26 ns after en fell at ss and -40 C (q4 after a carry through all five bits), 1.07 ns at ss and 0.73 ns at ff and 125 C, and q0 alone settled up to 0.76 ns after the stop. On the ramp at ss, whose windows carry about two counts each, the latest came 1.60 ns after the stop. The counter hold bench puts the counter's carry from 01111 to 10000 at 0.74 to 1.21 ns. With the counter as it was before its keepers, the bench read 8 changes at ss and -40 C, the latest 1.23 ns after the stop, so the keepers are not the cause. Every reading still settled at least 2.26 ns before the read with a reference of 50% duty, and 1.56 ns before it with 45% duty at ss and -40 C.

**Fix.** The hold now starts at the read, which is where the logic takes the state that the next window must start from, and `read_margin_ns` already requires the ripple to end before it. The bench also prints `settling_after_stop_ns`, the longest time from a stop to the last change of any output the logic reads. The counter's carry was not made faster.

**Run.** Short tdc bench (`benches/tdc/tdc_bench.py --stimulus short`) at tt, ss, ff, ss at -40 C and 1.71 V, ff at 125 C and 1.71 V, ss with low and ff with high resistor and cap corners, and once at ss and -40 C with the counter of commit 367ab35; the tdc bench's ramp at ss (`--stimulus ramp --figures`) with its samples read by the same functions afterwards (schematic, outside signoff).
