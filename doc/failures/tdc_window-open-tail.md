# Window gate followed the xor's slow tail

**What failed.** The tdc bench's ramp read the shaping figure at 9.87 dB per decade at ss, 13.40 at tt and 14.41 at ff, and the spectrum fit took 0.09 to 0.17 steps rms of each reading as unshaped error, while the restart deck found only 0.011 to 0.013 from the ring. The delay from the divider edge to the fall of en was not constant. On the ramp of the signoff run it rose by 26 ps per ns of window at ss and bowed by up to 5 ps about that line, and by about 1 ps at tt and ff. A bow across the ramp is error at the lowest frequencies, which the fit of a first-order shaper plus white error takes for white error. A cubic fit of code against window in place of the line raised the figure of the same run to 19.5 at ss and 17.0 at tt, which located the error in the transfer rather than in the readings.

**Cause.** The window gate's xor2_1 drove the nand3 of the window gate (6 um pmos and 9 um nmos on its input) and the timer's nand2. Its output rises through two stacked hvt pmos of 1 um, which approach the rail slowly on that load. A window that ended before the tail had settled started its stop from a lower level, so its stop came earlier. Stepped windows at ss showed 197 ps from div_set to the fall of the xor output at a 1.5 ns window, 239 ps at 2 ns and 244 ps from 2.75 ns on, and 10 ps less at 1.5 ns than at 2.5 ns at tt.

**Fix.** A kit buf_4 sits between the xor and the window gate and timer, so the xor drives one small input. Stepped windows from 1.25 to 3.5 ns then gave the same stop delay within 0.5 ps at ss and 1.8 ps at ff (div_set itself moved by that much), and 16 ramp readings at ss gave 0.018 to 0.025 steps rms of unshaped error per reading from the ring's edge times, against 0.079 before. On the bench's ramp the stop delay then lay on a flat line within 0.16 ps rms at ss and 0.5 to 0.7 ps at tt and ff, and the shaping figure read 18.49 at ss, 16.24 at tt and 13.15 at ff, so tt and ff still miss 17 for a further reason. The buffered gate switches faster, so the ring starts 183 to 274 ps earlier after the reference edge and stops 5 to 41 ps earlier after the divider edge, depending on the corner.

**Run.** Stepped-window deck (14 windows from 1.0 to 3.5 ns, the tdc bench with window nodes saved) at tt, ss and ff; 16 ramp readings at tt and ss with ring edge times; the tdc bench (`benches/tdc/tdc.sh` with the kit headers of the signoff run and its start-up file) at tt, ss and ff with the 1 ns maximum step and the 4 GHz lead-in (schematic, outside signoff).
