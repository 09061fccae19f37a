# Div bench rejected a complete record

The first full run of the div bench at tt finished its transient and then stopped with "the record ends before the last div edge has an input edge", printing no figure. The counter required an input edge after the last div edge, but div rises about 150 ps after its input edge, so a record that ends inside the last input period always failed that test.

A count of input edges between two div edges is complete once the second div edge is in the record, so the test was wrong and was removed. The same tt record then gave 46 cycles and no miscount.

Run: `benches/div/div.sh` at tt, full word sequence, 1.32 GHz, schematic.
