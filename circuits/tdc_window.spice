.subckt tdc_window ref div en en_b sign over vdd vss

* phase flops, cleared together after a delay
xrefflop ref vdd reset_b vss vss vdd vdd ref_set sky130_fd_sc_hd__dfrtp_1
xdivflop div vdd reset_b vss vss vdd vdd div_set sky130_fd_sc_hd__dfrtp_1
xboth ref_set div_set vss vss vdd vdd both_b sky130_fd_sc_hd__nand2_1
xresetdelay1 both_b vss vss vdd vdd reset_mid sky130_fd_sc_hd__buf_1
xresetdelay2 reset_mid vss vss vdd vdd reset_b sky130_fd_sc_hd__buf_1

* open window
* the xor's stacked hvt pull-up leaves a slow tail on a heavy load, which moved the stop edge of short windows,
* so a buffer drives the window gate and the timer instead
xdiffer ref_set div_set vss vss vdd vdd differ sky130_fd_sc_hd__xor2_1 $ smallest xor, its only load is the buffer
xopen differ vss vss vdd vdd open sky130_fd_sc_hd__buf_4 $ x4 for the gate's 15 um of inputs and the timer in one fast edge
xlive_b open reset_b vss vss vdd vdd live_b sky130_fd_sc_hd__nand2_1
xlive live_b vss vss vdd vdd live sky130_fd_sc_hd__inv_1

* sign and over-range flags
xsignflop div_set ref_set vss vss vdd vdd sign sky130_fd_sc_hd__dfxtp_1
xoverflop live vss alive vss vss vdd vdd over sky130_fd_sc_hd__dfstp_1

* over-range timer
* a poly resistor rises with temperature and an oxide cap barely moves, and the sense trips near a fixed voltage,
* so a window at 1.89 V runs longer than at 1.71 V; together they hold the timeout within 1.52 to 1 over the corners
* the kit's diffusion resistor is avoided because its parasitic diodes stall the transient at long steps
xprecharge timer live vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ refills the cap within 4 ns after a 15 ns window
xdischarge timer live tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, under a twentieth of the resistor
xrtimer tail vss sky130_fd_pr__res_generic_po w=2 l=204 $ 105 squares set the ff timeout near 4.3 ns; at 2 um the poly width corners move it by 1%, at 0.4 um by 5%
xctimer vss timer vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.75 pf gate cap; thin oxide at ff offsets the low resistor corner
xpsense expired timer vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low-vt sense inverter, weak pull-up, trips near 0.85 V at every corner
xnsense expired timer vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum; with regular devices the trip fell to 0.41 of vdd at ss and -40 c and added 1.2 ns
xpalive alive expired vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the window gate and the set input
xnalive alive expired vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as its pmos, half width

* window gate, low while the ring runs
xpgate1 run_b open vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ nand3 pull-up, drives the split's 18 um inverter and 12 um pass gate
xpgate2 run_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as above
xpgate3 run_b alive vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as above
xngate1 run_b open gate1 vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ three in series, 1.5x the pull-up each
xngate2 gate1 reset_b gate2 vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as above
xngate3 gate2 alive vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as above, last to switch on a timeout

* matched split into en and en_b
* the pass gate stands in for an inverter delay, and a weak cross-coupled pair pulls the two edges together
xpinvert run run_b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ inverting branch, twice the first stage of the en_b chain
xninvert run run_b vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as its pmos, half width
xnpass pass vdd run_b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pass branch, lighter than the inverter, since en's first stage is two thirds of en_b's
xppass pass vss run_b vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as its nmos, twice the width
xpalign1 pass run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cross-coupled pair, a sixth of the inverter
xnalign1 pass run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xpalign2 run pass vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as above
xnalign2 run pass vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above

* mirror-image drivers into the 15 stage switches
* each line has three inverters from its split node, so each edge of either line is driven twice by pmos and twice
* by nmos, counting the split; en_b's chain is en's scaled to its load, with its first and last stages trimmed so that
* both lines cross their switch thresholds together at the start and at the stop
xpen1 en1 pass vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fanout 3 into the middle stage
xnen1 en1 pass vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as its pmos, half width
xpen2 en2 en1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fanout 3 into the driver
xnen2 en2 en1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as its pmos, half width
xpen en en2 vdd vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58 $ en switches about 55 ff (37.5 um of nmos gate and the line); 54 um of driver for 20 to 30 ps edges
xnen en en2 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ as its pmos, half width
xpen_b1 en_b1 run vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.5x its en twin; 2x put en_b up to 11 ps ahead of en at tt, 1x up to 30 ps behind
xnen_b1 en_b1 run vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as its pmos, half width
xpen_b2 en_b2 en_b1 vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 2x its en twin, as the loads
xnen_b2 en_b2 en_b1 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as its pmos, half width
xpen_b en_b en_b2 vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=0.15 ad=16.24 as=16.24 pd=112.6 ps=112.6 $ en_b switches about 100 ff (120 um of hvt pmos gate); trimmed from 69 um, which held en_b 5 ps late at the start
xnen_b en_b en_b2 vss vss sky130_fd_pr__nfet_01v8 w=35 l=0.15 ad=10.15 as=10.15 pd=70.58 ps=70.58 $ 2x its en twin, as the loads

* wiring, estimated
cw_run_b run_b vss 3f
cw_timer timer vss 5f
.ends tdc_window
