# Range extension miscounts at the change from 15 to 16

With the usual range extension, where the fourth cell keeps dividing while an OR gate holds the modulus input of the third cell high, the first cycle after a change from a word below 16 to a word of 16 or more counted 8 instead of 16, or 9 instead of 17. A word of 15 sets p3, so the idle fourth cell divides the third cell's output by 3, and the phase in which it rejoins the chain depends on how many three-cell cycles came before.

The fourth cell's clock now passes through a kit clock gate (sky130_fd_sc_hd__dlclkp_1) enabled by p4. The cell stops in the state that the last four-cell cycle left and resumes from that state, which is the state a steady four-cell chain has at the start of a cycle. Because its clock can stay low for many reference cycles, every flop in div23 carries a weak keeper.

The edge-level model of the chain in `tests/test_div_chain.py` (`test_free_running_fourth_cell_miscounts_at_sixteen`) showed the fault before any transistor run, with counts of 8 for words of 16. On transistors, `benches/div/div.sh` with the short word sequence (`DIV_SEQUENCE=speed`) at tt and 1.32 GHz, with the clock gate replaced by a kit buffer, counted 8 for 16, 15 for 31 and 9 for 17 (3 miscounts in 13 cycles, schematic). With the clock gate, the full word sequence has no miscount at tt, ss or ff, and the short sequence has none at tt up to 2.6 GHz.

The fourth cell still holds its power-up state until the chain has run on four cells. The edge-level model shows that counting is exact from the fifth cycle after power-up if the first four words are 16 or more. The logic's modulus resets to 16, and the div bench warms up with three words of 16.
