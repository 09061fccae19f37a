.subckt dco_bank n1 n2 n3 b0 b1 b2 b3 vdd vss

* fixed load
xfixed_1 n1 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF places the fastest band near 1.75 GHz
xfixed_2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as n1
xfixed_3 n3 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ as n1

* bit 0
xcap0_1 n1 switch0_1 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=1 mult=1 $ 38 fF unit, leaves band 15 well under 0.796 GHz at ff and 125 C
xcap0_2 n2 switch0_2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=1 mult=1 $ unit
xcap0_3 n3 switch0_3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=1 mult=1 $ unit
xswitch0_1 switch0_1 b0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ps with its unit
xswitch0_2 switch0_2 b0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ps with its unit
xswitch0_3 switch0_3 b0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 ps with its unit

* bit 1
xcap1_1 n1 switch1_1 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=2 mult=2 $ 2 units
xcap1_2 n2 switch1_2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=2 mult=2 $ 2 units
xcap1_3 n3 switch1_3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=2 mult=2 $ 2 units
xswitch1_1 switch1_1 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit switch per unit cap
xswitch1_2 switch1_2 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit switch per unit cap
xswitch1_3 switch1_3 b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit switch per unit cap

* bit 2
xcap2_1 n1 switch2_1 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=4 mult=4 $ 4 units
xcap2_2 n2 switch2_2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=4 mult=4 $ 4 units
xcap2_3 n3 switch2_3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=4 mult=4 $ 4 units
xswitch2_1 switch2_1 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit switch per unit cap
xswitch2_2 switch2_2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit switch per unit cap
xswitch2_3 switch2_3 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=4 mult=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit switch per unit cap

* bit 3
xcap3_1 n1 switch3_1 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=8 mult=8 $ 8 units
xcap3_2 n2 switch3_2 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=8 mult=8 $ 8 units
xcap3_3 n3 switch3_3 sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 m=8 mult=8 $ 8 units
xswitch3_1 switch3_1 b3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit switch per unit cap
xswitch3_2 switch3_2 b3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit switch per unit cap
xswitch3_3 switch3_3 b3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 mult=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit switch per unit cap

* estimated wire loads
cw_n1 n1 vss 8f
cw_n2 n2 vss 8f
cw_n3 n3 vss 8f

.ends dco_bank
