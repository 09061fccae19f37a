.subckt dco_ring iring n1 n2 n3 out vdd vss

* ring stages
* pmos at minimum length because its threshold rises steeply with length (0.3 um gives a fifth of the current)
* the ring pfets sit in their own well tied to iring, to avoid body effect at the reduced supply
xstage1_p n1 n3 iring iring sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9 $ sets iring near 1.25 V at 2 mA
xstage1_n n1 n3 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ twice minimum length for flicker noise
xstage2_p n2 n1 iring iring sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9 $ as stage 1
xstage2_n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ as stage 1
xstage3_p n3 n2 iring iring sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9 $ as stage 1
xstage3_n n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.3 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ as stage 1

* top node decoupling
xdecouple iring vss sky130_fd_pr__cap_mim_m3_1 w=55 l=55 $ 6 pF holds the ripple of iring near 10 mV pp

* level restorer
* the first inverter is biased at its own threshold through the resistor, so the duty cycle does not follow the ring swing
xcouple n3 sense sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, several times the sense node
xfeedback restore1 sense vss sky130_fd_pr__res_xhigh_po_0p35 l=20 $ about 110 kohm, 5 ns against the 50 fF
xsense_p restore1 sense vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ threshold near mid-supply
xsense_n restore1 sense vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the coupling cap
xrestore2_p restore2 restore1 vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ taper of 2
xrestore2_n restore2 restore1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ taper of 2
xdrive_p out restore2 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ drives buffer, prescaler and divider
xdrive_n out restore2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ drives buffer, prescaler and divider

* estimated wire loads
cw_n1 n1 vss 10f
cw_n2 n2 vss 10f
cw_n3 n3 vss 10f
cw_iring iring vss 20f
cw_out out vss 20f

.ends dco_ring
