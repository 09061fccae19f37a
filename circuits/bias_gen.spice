* bias_gen

.subckt bias_gen byp vbp vbc vbn vdd vss

* beta multiplier core
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA a unit, long for low clm
xmn2 pcore vbn sense vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ k = 4 against xmn1
xmp1 vbn pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 mirror, 20 uA
xmp2 pcore pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 mirror, 20 uA
xrs sense vss vss sky130_fd_pr__res_generic_nd w=1 l=32 $ sets 20 uA; positive tc offsets the mobility

* start-up
xms1 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA
xms2 kick vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers xms1 once the core runs
xms3 pcore kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the pmos gates down from the zero state

* dac reference, the dac unit cell at m = 128
xmn3 vbp_raw vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=10 mult=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 100 uA, gm for a 0.4 us settle
xmpr src_ref vbp_raw vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=7.2 m=128 mult=128 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ dac unit source
xmpc vbp_raw vbc src_ref vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=128 mult=128 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dac unit cascode

* reference boost while byp is high, scaled copies so vbp does not move
xmn3b boost_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=30 mult=30 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ three times xmn3
xmn3s vbp_raw byp boost_drain vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ switch in the drain, so xmn3b keeps its vgs
xmprb src_boost vbp_raw vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=7.2 m=384 mult=384 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ three times xmpr
xmpcb cas_boost vbc src_boost vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=384 mult=384 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three times xmpc
xmpsb vbp_raw byp_b cas_boost vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ switch, small drop at 300 uA

* cascode bias
xmn4 vbc vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA
xmb1 stack vbc vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=7.2 m=6 mult=6 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ overdriven copy of the unit source, sets its vds
xmb2 vbc vbc stack vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=13 mult=13 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit cascode at the unit current density
xmn4b boost_cascode_drain vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=3 mult=3 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ three times xmn4, while byp is high
xmn4s vbc byp boost_cascode_drain vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
xmb1b stack_boost vbc vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=7.2 m=18 mult=18 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ three times xmb1
xmb2b cascode_boost vbc stack_boost vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=39 mult=39 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three times xmb2
xmbsb vbc byp_b cascode_boost vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch
xcvbc vbc vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, holds vbc to vdd

* vbp filter and bypass
xrf vbp_raw vbp vss sky130_fd_pr__res_xhigh_po_0p35 l=270 $ 2 Mohm
xcf vbp vdd sky130_fd_pr__cap_mim_m3_1 w=122 l=122 $ 30 pF, returned to vdd so vbp follows supply ripple
xmtn vbp_raw byp vbp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ bypass, charges the dac gates fast
xmtp vbp_raw byp_b vbp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ bypass, vbp sits below vdd/2
xmin byp_b byp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmip byp_b byp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* wiring estimates
cw_vbn vbn vss 20f
cw_pcore pcore vss 10f
cw_vbp_raw vbp_raw vss 30f
cw_vbc vbc vss 100f
cw_vbp vbp vss 100f

.ends bias_gen
