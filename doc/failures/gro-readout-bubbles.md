# Frozen ring states with three unstable stages

**What failed.** The decoder needs exactly one stage u with s(u) equal to s(u-1). A ring with skips from 3, 5 and 7 stages back showed states with three unstable stages in free running, and the first gated ring with the window's drivers gave such states in 8 of 20 readings of the short tdc bench at ss.

**Cause.** Two effects. With three skip inputs the node swings overlapped so much that a falling node and the next rising node crossed above the kit buffer's threshold (about 0.80 V), so both read high. And when the ring stopped, en_b rose about 50 ps after en fell at ss. For that time the pull-ups still worked and the pull-downs did not, so the rising nodes overtook the falling ones.

**Fix.** The ring takes skips from 3 and 5 stages back only, with pull-ups matched to the lvt pull-downs. In free running a falling node now meets the next rising one near 0.6 V and a rising node meets the next falling one near 1.0 V at every corner, on either side of the buffer threshold. The en and en_b drivers are sized to their loads (en_b carries 2.5 times the gate width of en), and en_b now leads en by about 10 ps when the ring stops. The short bench then read 20 of 20 states correctly at tt, ss and ff, and the 37 ps sweep decoded all of its 164 readings at tt and at ss.

**Run.** Free-running ring decks at tt, ss and ff, the short tdc bench (`benches/tdc/tdc_bench.py --stimulus short`) at tt, ss and ff, and the sweep (`make tdc-sweep`) at tt and ss (schematic).
