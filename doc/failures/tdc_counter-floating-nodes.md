# Counter toggled by itself while its clock was parked

**What failed.** With the clock parked for 60 ns high and then 60 ns low at the counts 01010, 10000, 10101, 11111 and 00000, the counter alone changed its count 330 times at ff, 125 C and 1.71 V, in nine of the ten parks, and nodes swung by up to 1.84 V. At ss and 125 C it held, but the middle node b4 sagged by 394 mV in one park.

**Cause.** Both dynamic nodes of each TSPC bit float while the bit's clock is high. With t low, node a floats low between the off clocked pmos and the off input pull-down, and that pmos leaks 0.14 uA into it at ff and 125 C. In the first park, a3 reached the evaluate device's threshold 17.5 ns after the clock edge, discharged b3, and bit 3 toggled. After an evaluation b floats low, and the precharge pmos, also off with Vgs = 0, charges it back up, which pulls t low again. Bit 3 then toggled again every 3 to 11 ns for as long as its clock stayed high, and every toggle clocked bit 4. Bits 3 and 4 keep their clock parked for one to three holds between TDC windows, and bits 0 and 1 for a whole hold in about half of them.

**Fix.** Every bit keeps both nodes. A minimum inverter senses a, and a minimum nmos gated by its output sinks a into y, the node above the clocked foot, so it holds a low only while the clock is high and never meets the pmos stack. A minimum inverter senses b. The pull-up of b is two minimum pmos in series, gated by that inverter and by a, so it is off whenever b evaluates. The pull-down of b is an nmos of 0.42/1 um, a fifth of the precharge device's current at tt and 250 times its leak at ff and 125 C. The evaluate device grew from 1 to 1.5 um and the foot from 1 to 1.2 um, which won back about 60 ps of the 100 ps that the new load on b added to the ripple at ss. The same parks then changed no count at any of the five corners, and no node of any bit moved by more than 1.5 mV.

| Corner | Count changes before | After | Largest node excursion before | After | Ripple 01111 to 10000 before | After |
| --- | --- | --- | --- | --- | --- | --- |
| tt, 27 C, 1.8 V | 0 | 0 | 13.6 mV | 0.4 mV | 850 ps | 883 ps |
| ss, 125 C, 1.71 V | 0 | 0 | 394 mV | 1.5 mV | 1081 ps | 1124 ps |
| ff, -40 C, 1.89 V | 0 | 0 | 7.0 mV | 0.4 mV | 705 ps | 735 ps |
| ss, -40 C, 1.71 V | 0 | 0 | 6.1 mV | 0.6 mV | 1172 ps | 1212 ps |
| ff, 125 C, 1.71 V | 330 | 0 | 1841 mV | 0.5 mV | wrong count | 847 ps |

The ripple is the time from the clock input's mid-rail crossing to the last output within 10% of the supply of its final level, and about 240 ps of it at ss is the Schmitt stage and the clock restore. Counting power at the ring's rate (720 ps clock at tt) rose from 234 to 291 uW. The short tdc stimulus at ff, 125 C and 1.71 V, which with the same ring and the counter before the change read a residual of 244 codes rms, then decoded every reading with a step of 24.60 ps and 0.71 codes rms of residual. A pull-down of b through y instead of to ground saved 8 uW but lifted a by 0.2 V during every precharge, through the keeper of a, so it was not kept.

**Run.** `make tdc-counter-hold` (benches/tdc/counter_hold.py at tt, ss, ff, ss at -40 C and ff at 125 C, both at 1.71 V), with the clock from a 1 kohm source into a kit buf_1 and kit buf_1 loads on the outputs, counting at 30 ring steps a period (570 to 966 ps), before and after the change. The same bench counted correctly with a 330 ps clock at ff and a 560 ps clock at ss, before and after. The short stimulus of benches/tdc/tdc_bench.py ran at ff, 125 C and 1.71 V (as make tdc-crossing-ff-hot runs it) before and after the change. All schematic, outside signoff.
