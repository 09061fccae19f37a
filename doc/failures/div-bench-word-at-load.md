# Div bench loaded a word while it changed

A full run of the div bench at ss counted 31 in a cycle whose word changed from 14 to 17 at the register's load edge. All five bits change between 01110 and 10001, and the register took some bits from each word. The first form of the bench ran the input at 1.32 GHz against a free 50 MHz reference, so word changes fell at every phase of the division cycle, and a cycle whose word changed within 0.5 ns of its div edge was allowed to count either word. No register can meet that rule when its bits change a few picoseconds apart.

In the loop a word changes about 8 ns away from any div edge. The bench now runs the input at a whole multiple of the reference (1.35 GHz, 27 reference periods, a little above the required 1.32 GHz), and the input pulse is delayed so that every word change falls half an input period from the register's load. A word change within 0.2 ns of a div edge now fails the run instead of widening what it accepts.

Run: `benches/div/div.sh` at ss with the full word sequence at 1.32 GHz and the free reference (cycle at 330.9 ns), schematic. The same run at tt had passed because no change happened to land on a load edge.
