* dco_dac

.subckt dco_dac c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 vbp vbc iout vdd vss

* base current
xsb base_source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=7.2 m=2048 mult=2048 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ unit source, 2048 units for 1.6 mA
xcb base_cascode vbc base_source vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=2048 mult=2048 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xob iout vss base_cascode vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2048 mult=2048 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, always on, so every unit sees the same drop

* switch drivers
* every bit loads its code line with 16 input stages and has one gate driver for every 32 units, padded with
* dummies where it has fewer, so all bits switch together
* the input stage and the inverter after it are skewed so that a unit moves to the output after a rising code edge
* as soon as it moves to the dump after a falling one, since the kit buffer on each code line rises faster than it falls

* bit 0
xs0 a0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=7.2 m=1 mult=1 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ unit source
xc0 b0 vbc a0 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xo0 iout og0 b0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xd0 dump dg0 b0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xin0 y0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ input stage, nmos skewed up against the buffer's slow fall
xip0 y0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input stage pmos
xen0 idle0 c0 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=15 mult=15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ dummy input stages
xep0 idle0 c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=15 mult=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dummy input stages
xzn0 z0 y0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, slow fall of z delays the output switch on a falling code
xzp0 z0 y0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ wide, fast rise of z turns the output switch off quickly
xon0 og0 z0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall turns the output switch on
xop0 og0 z0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow rise turns it off after the dump switch is on
xdn0 dg0 y0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall turns the dump switch on
xdp0 dg0 y0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, slow rise turns it off after the output switch is on
xgo0 vdd og0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=31 mult=31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy switch gates
xgd0 vdd dg0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=31 mult=31 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy switch gates

* bit 1
xs1 a1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=7.2 m=2 mult=2 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ unit source
xc1 b1 vbc a1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xo1 iout og1 b1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xd1 dump dg1 b1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xin1 y1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ as bit 0
xip1 y1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xen1 idle1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=15 mult=15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ dummy input stages
xep1 idle1 c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=15 mult=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dummy input stages
xzn1 z1 y1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
xzp1 z1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ as bit 0
xon1 og1 z1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xop1 og1 z1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
xdn1 dg1 y1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xdp1 dg1 y1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
xgo1 vdd og1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=30 mult=30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy switch gates
xgd1 vdd dg1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=30 mult=30 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy switch gates

* bit 2
xs2 a2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=7.2 m=4 mult=4 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ unit source
xc2 b2 vbc a2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=4 mult=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xo2 iout og2 b2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xd2 dump dg2 b2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xin2 y2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ as bit 0
xip2 y2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xen2 idle2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=15 mult=15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ dummy input stages
xep2 idle2 c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=15 mult=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dummy input stages
xzn2 z2 y2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
xzp2 z2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ as bit 0
xon2 og2 z2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xop2 og2 z2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
xdn2 dg2 y2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xdp2 dg2 y2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
xgo2 vdd og2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=28 mult=28 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy switch gates
xgd2 vdd dg2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=28 mult=28 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy switch gates

* bit 3
xs3 a3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=7.2 m=8 mult=8 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ unit source
xc3 b3 vbc a3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=8 mult=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xo3 iout og3 b3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xd3 dump dg3 b3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xin3 y3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ as bit 0
xip3 y3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xen3 idle3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=15 mult=15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ dummy input stages
xep3 idle3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=15 mult=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dummy input stages
xzn3 z3 y3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
xzp3 z3 y3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ as bit 0
xon3 og3 z3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xop3 og3 z3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
xdn3 dg3 y3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xdp3 dg3 y3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
xgo3 vdd og3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=24 mult=24 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy switch gates
xgd3 vdd dg3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=24 mult=24 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy switch gates

* bit 4
xs4 a4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=7.2 m=16 mult=16 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ unit source
xc4 b4 vbc a4 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=16 mult=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xo4 iout og4 b4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xd4 dump dg4 b4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xin4 y4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ as bit 0
xip4 y4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xen4 idle4 c4 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=15 mult=15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ dummy input stages
xep4 idle4 c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=15 mult=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dummy input stages
xzn4 z4 y4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
xzp4 z4 y4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ as bit 0
xon4 og4 z4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xop4 og4 z4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
xdn4 dg4 y4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xdp4 dg4 y4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
xgo4 vdd og4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy switch gates
xgd4 vdd dg4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dummy switch gates

* bit 5
xs5 a5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=7.2 m=32 mult=32 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ unit source
xc5 b5 vbc a5 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=32 mult=32 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xo5 iout og5 b5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xd5 dump dg5 b5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xin5 y5 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ as bit 0
xip5 y5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xen5 idle5 c5 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=15 mult=15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ dummy input stages
xep5 idle5 c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=15 mult=15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dummy input stages
xzn5 z5 y5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
xzp5 z5 y5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ as bit 0
xon5 og5 z5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xop5 og5 z5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
xdn5 dg5 y5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xdp5 dg5 y5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0

* bit 6
xs6 a6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=7.2 m=64 mult=64 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ unit source
xc6 b6 vbc a6 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=64 mult=64 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xo6 iout og6 b6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=64 mult=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xd6 dump dg6 b6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=64 mult=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xin6 y6 c6 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=2 mult=2 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ as bit 0
xip6 y6 c6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=2 mult=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xen6 idle6 c6 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=14 mult=14 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ dummy input stages
xep6 idle6 c6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=14 mult=14 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dummy input stages
xzn6 z6 y6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
xzp6 z6 y6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 m=2 mult=2 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ as bit 0
xon6 og6 z6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2 mult=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xop6 og6 z6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
xdn6 dg6 y6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2 mult=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xdp6 dg6 y6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0

* bit 7
xs7 a7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=7.2 m=128 mult=128 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ unit source
xc7 b7 vbc a7 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=128 mult=128 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xo7 iout og7 b7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=128 mult=128 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xd7 dump dg7 b7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=128 mult=128 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xin7 y7 c7 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=4 mult=4 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ as bit 0
xip7 y7 c7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xen7 idle7 c7 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=12 mult=12 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ dummy input stages
xep7 idle7 c7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=12 mult=12 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dummy input stages
xzn7 z7 y7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
xzp7 z7 y7 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 m=4 mult=4 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ as bit 0
xon7 og7 z7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xop7 og7 z7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
xdn7 dg7 y7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xdp7 dg7 y7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0

* bit 8
xs8 a8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=7.2 m=256 mult=256 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ unit source
xc8 b8 vbc a8 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=256 mult=256 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xo8 iout og8 b8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=256 mult=256 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xd8 dump dg8 b8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=256 mult=256 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xin8 y8 c8 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=8 mult=8 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ as bit 0
xip8 y8 c8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=8 mult=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xen8 idle8 c8 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=8 mult=8 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ dummy input stages
xep8 idle8 c8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=8 mult=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ dummy input stages
xzn8 z8 y8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
xzp8 z8 y8 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 m=8 mult=8 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ as bit 0
xon8 og8 z8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=8 mult=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xop8 og8 z8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
xdn8 dg8 y8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=8 mult=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xdp8 dg8 y8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0

* bit 9
xs9 a9 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=7.2 m=512 mult=512 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ unit source
xc9 b9 vbc a9 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=512 mult=512 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xo9 iout og9 b9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=512 mult=512 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xd9 dump dg9 b9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=512 mult=512 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xin9 y9 c9 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 m=16 mult=16 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ as bit 0
xip9 y9 c9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=16 mult=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xzn9 z9 y9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
xzp9 z9 y9 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 m=16 mult=16 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ as bit 0
xon9 og9 z9 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=16 mult=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xop9 og9 z9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0
xdn9 dg9 y9 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=16 mult=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as bit 0
xdp9 dg9 y9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as bit 0

* dump held at the output voltage
* a unit that moves from dump to output first charges its switch node to the output voltage, so any difference between the two is a code-dependent charge error
xmdump dump shift vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ low impedance up to 0.8 mA
xrshift dump shift vss sky130_fd_pr__res_high_po_0p35 l=20 $ 21 kohm, the level shift
xmshift shift regulate vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 20 to 40 uA through the shift resistor
xcbypass dump shift sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, xmdump acts as a diode at high frequency
xcregulate regulate vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF, dominant pole near 7 MHz
xcdump dump vss sky130_fd_pr__cap_mim_m3_1 w=78 l=78 $ 12 pF, as stiff as the ring's top node, so the switch charge moves both nodes alike

* regulation amplifier
xmbleed bleed_source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=7.2 m=64 mult=64 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ unit sources, 50 uA keeps the dump loop alive at code 1023
xmbleedc dump vbc bleed_source vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=64 mult=64 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xmtailsrc tail_bias_source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=7.2 m=26 mult=26 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ unit sources, 20 uA
xmtailcas tail_bias vbc tail_bias_source vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=26 mult=26 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xmtailref tail_bias tail_bias vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 10 uA a unit
xmtail tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 uA tail
xminout mirror iout tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ senses the ring top
xmindump regulate dump tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ senses the dump node
xmloadm mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ wide, so its drain sits near the output level and the offset stays small
xmloado regulate mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ as xmloadm

* wiring estimates
cw_iout iout vss 100f
cw_dump dump vss 100f
cw_vbp vbp vss 300f
cw_vbc vbc vss 300f
cw_regulate regulate vss 10f
cw_shift shift vss 10f

.ends dco_dac
