* dco_dac

.subckt dco_dac c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 vbp vbc iout vdd vss

* base current
xsb base_a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=6.4 m=2048 mult=2048 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ unit source, 2048 units for 1.6 mA
xcb base_b vbc base_a vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=2048 mult=2048 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xob iout vss base_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2048 mult=2048 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, always on, so every unit sees the same drop

* bit 0
xs0 a0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=6.4 m=1 mult=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ unit source
xc0 b0 vbc a0 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xo0 iout c0_b b0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xd0 dump c0_d b0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xn0 c0_b c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp0 c0_b c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xnd0 c0_d c0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpd0 c0_d c0_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* bit 1
xs1 a1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=6.4 m=2 mult=2 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ unit source
xc1 b1 vbc a1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xo1 iout c1_b b1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xd1 dump c1_d b1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xn1 c1_b c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp1 c1_b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xnd1 c1_d c1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpd1 c1_d c1_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* bit 2
xs2 a2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=6.4 m=4 mult=4 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ unit source
xc2 b2 vbc a2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=4 mult=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xo2 iout c2_b b2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xd2 dump c2_d b2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xn2 c2_b c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp2 c2_b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xnd2 c2_d c2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpd2 c2_d c2_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* bit 3
xs3 a3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=6.4 m=8 mult=8 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ unit source
xc3 b3 vbc a3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=8 mult=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xo3 iout c3_b b3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xd3 dump c3_d b3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xn3 c3_b c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp3 c3_b c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xnd3 c3_d c3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpd3 c3_d c3_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* bit 4
xs4 a4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=6.4 m=16 mult=16 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ unit source
xc4 b4 vbc a4 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=16 mult=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xo4 iout c4_b b4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xd4 dump c4_d b4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xn4 c4_b c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp4 c4_b c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xnd4 c4_d c4_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpd4 c4_d c4_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* bit 5
xs5 a5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=6.4 m=32 mult=32 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ unit source
xc5 b5 vbc a5 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=32 mult=32 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xo5 iout c5_b b5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xd5 dump c5_d b5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xn5 c5_b c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp5 c5_b c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xnd5 c5_d c5_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpd5 c5_d c5_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* bit 6
xs6 a6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=6.4 m=64 mult=64 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ unit source
xc6 b6 vbc a6 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=64 mult=64 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xo6 iout c6_b b6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=64 mult=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xd6 dump c6_d b6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=64 mult=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xn6 c6_b c6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ x2 for the 64 switch gates
xp6 c6_b c6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=2 mult=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ x2 for the 64 switch gates
xnd6 c6_d c6_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ x2 for the 64 switch gates
xpd6 c6_d c6_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=2 mult=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ x2 for the 64 switch gates

* bit 7
xs7 a7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=6.4 m=128 mult=128 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ unit source
xc7 b7 vbc a7 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=128 mult=128 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xo7 iout c7_b b7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=128 mult=128 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xd7 dump c7_d b7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=128 mult=128 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xn7 c7_b c7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ x4 for the 128 switch gates
xp7 c7_b c7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ x4 for the 128 switch gates
xnd7 c7_d c7_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ x4 for the 128 switch gates
xpd7 c7_d c7_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ x4 for the 128 switch gates

* bit 8
xs8 a8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=6.4 m=256 mult=256 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ unit source
xc8 b8 vbc a8 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=256 mult=256 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xo8 iout c8_b b8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=256 mult=256 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xd8 dump c8_d b8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=256 mult=256 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xn8 c8_b c8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ x8 for the 256 switch gates
xp8 c8_b c8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=8 mult=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ x8 for the 256 switch gates
xnd8 c8_d c8_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ x8 for the 256 switch gates
xpd8 c8_d c8_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=8 mult=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ x8 for the 256 switch gates

* bit 9
xs9 a9 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=6.4 m=512 mult=512 ad=1.392 as=1.392 pd=10.18 ps=10.18 $ unit source
xc9 b9 vbc a9 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=512 mult=512 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xo9 iout c9_b b9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=512 mult=512 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xd9 dump c9_d b9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=512 mult=512 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xn9 c9_b c9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ x16 for the 512 switch gates
xp9 c9_b c9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=16 mult=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ x16 for the 512 switch gates
xnd9 c9_d c9_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ x16 for the 512 switch gates
xpd9 c9_d c9_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=16 mult=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ x16 for the 512 switch gates

* dump load
xmdump dump dump vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ near 1 V at half the bit current, like the ring top

* wiring estimates
cw_iout iout vss 100f
cw_dump dump vss 100f
cw_vbp vbp vss 300f
cw_vbc vbc vss 300f

.ends dco_dac
