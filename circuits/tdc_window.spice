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
* a poly resistor rises with temperature and an oxide cap barely moves, which keeps the timeout under 8 ns over the slow corner
* the kit's diffusion resistor is avoided because its parasitic diodes stall the transient at long steps
xprecharge timer live vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ refills the cap within 4 ns after a 15 ns window
xdischarge timer live tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, well under a tenth of the resistor
xrtimer tail vss sky130_fd_pr__res_generic_po w=0.4 l=36 $ 90 squares, sets the ss timeout with the gate cap
xctimer vss timer vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.8 pf gate cap, in inversion over the whole ramp
xpsense expired timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ sense inverter, threshold near vdd/2
xnsense expired timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sense inverter, minimum
xpalive alive expired vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the window gate and the set input
xnalive alive expired vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as its pmos, half width

* window gate, low while the ring runs
xpgate1 run_b open vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ nand3 pull-up, drives the 33 um split stage
xpgate2 run_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as above
xpgate3 run_b alive vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as above
xngate1 run_b open gate1 vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ three in series, 1.5x the pull-up each
xngate2 gate1 reset_b gate2 vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as above
xngate3 gate2 alive vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ as above, last to switch on a timeout

* matched split into en and en_b
* the pass gate stands in for an inverter delay so that both branches have two stages
xpinvert run run_b vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ inverting branch into the en_b driver, sized so that en_b falls with en rising at the switch thresholds
xninvert run run_b vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ stop edge of en_b, left at its first size
xnpass pass vdd run_b vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ pass branch into the en driver, sets the start edge
xppass pass vss run_b vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ sets the stop edge, so en falls with en_b rising
xpalign1 pass run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak cross-coupled pair pulls the two edges together
xnalign1 pass run vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as above
xpalign2 run pass vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as above
xnalign2 run pass vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as above

* gate drivers into the 15 stage switches
xpen en pass vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ en drives 30 um of nmos gate, wide enough that its rise is nearly as steep as the fall of en_b
xnen en pass vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=0.15 ad=2.465 as=2.465 pd=17.58 ps=17.58 $ fall matched to the rise of en_b
xpen_b en_b run vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ en_b drives 75 um of pmos gate
xnen_b en_b run vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ as its pmos, half width

* wiring, estimated
cw_run_b run_b vss 3f
cw_timer timer vss 5f
.ends tdc_window
