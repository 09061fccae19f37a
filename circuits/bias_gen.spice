* bias_gen

.subckt bias_gen byp vbp vbc vbn vdd vss

* beta multiplier core
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA a unit, long for low clm
xmn2 pcore vbn sense vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ k = 4 against xmn1
xmp1 vbn pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 mirror, 20 uA
xmp2 pcore pcore vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 m=2 mult=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 mirror, 20 uA
xrs sense vss vss sky130_fd_pr__res_generic_nd w=1 l=32 $ 20 uA, ndiff tc and corner spread keep the current flat over the corners

* start-up
xms1 kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA
xms2 kick vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers xms1 once the core runs
xms3 pcore kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the pmos gates down from the zero state

* dac reference, the dac unit cell at m = 128
xmn3 vbp_raw vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=10 mult=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 100 uA, 128 units at the 0.78 uA lsb
xmpr src_ref vbp_raw vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=7.2 m=128 mult=128 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ dac unit source
xmpc vbp_raw vbc src_ref vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=128 mult=128 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ dac unit cascode

* reference boost, a scaled copy of the reference joined to it while byp is high
xmn3b raw_boost vbn_boost vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=70 mult=70 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ seven times xmn3
xmprb src_boost raw_boost vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=7.2 m=896 mult=896 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ seven times xmpr
xmpcb raw_boost vbc_boost src_boost vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=896 mult=896 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ seven times xmpc
xmrn raw_boost byp_late vbp_raw vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ join, carries the 700 uA slew current
xmrp raw_boost byp_late_b vbp_raw vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ join, vbp_raw starts near vdd
xmru raw_boost byp_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the copy off

* cascode bias
xmn4 vbc_source vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA
xmb1 stack vbc_source vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=7.2 m=6 mult=6 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ overdriven copy of the unit source, sets its vds
xmb2 vbc_source vbc_source stack vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=13 mult=13 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode at the unit current density
xrc vbc_source vbc vss sky130_fd_pr__res_xhigh_po_0p35 l=27 $ 200 kohm, with the cascode gates a 25 khz filter for the core noise

* cascode bias boost, joined while byp is high
xmn4b vbc_boost vbn_boost vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=7 mult=7 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ seven times xmn4
xmb1b stack_boost vbc_boost vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=7.2 m=42 mult=42 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ seven times xmb1
xmb2b vbc_boost vbc_boost stack_boost vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=91 mult=91 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ seven times xmb2
xmcn vbc_boost byp_late vbc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ join
xmcp vbc_boost byp_late_b vbc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ join
xmcu vbc_boost byp_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the copy off
xcvbc vbc vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, holds vbc to vdd

* vbp filter and bypass
xrf vbp_raw vbp vss sky130_fd_pr__res_xhigh_po_0p35 l=270 $ 2 Mohm
xcf vbp vdd sky130_fd_pr__cap_mim_m3_1 w=122 l=122 $ 30 pF, returned to vdd so vbp follows supply ripple
xmtn vbp_raw byp vbp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ bypass, charges the dac gates fast
xmtp vbp_raw byp_b vbp vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=10.44 pd=64.74 ps=77.68 $ bypass, vbp sits below vdd/2
xmin byp_b byp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmip byp_b byp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* late release of the boost
* the boost copies are cut off a few ns after the bypass has opened, so their step never reaches vbp
* every boost gate is cut from the shared node, because switching the boost at its drains kicked vbn and vbc by up to 120 mV
xmdn byp_late byp_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, a few ns of delay
xmdp byp_late byp_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, a few ns of delay
xmln byp_late_b byp_late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xmlp byp_late_b byp_late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xmgs vbn byp_late vbn_boost vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate switch, small for little charge on vbn
xmgd vbn_boost byp_late_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the boost sinks off

* wiring estimates
cw_vbn vbn vss 20f
cw_pcore pcore vss 10f
cw_vbp_raw vbp_raw vss 30f
cw_vbc vbc vss 100f
cw_vbc_source vbc_source vss 10f
cw_vbp vbp vss 100f
cw_raw_boost raw_boost vss 30f
cw_vbc_boost vbc_boost vss 30f

.ends bias_gen
