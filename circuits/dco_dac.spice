* dco_dac

.subckt dco_dac c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 vbp vbc iout vdd vss

* base current
xsb base_source vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=7.2 m=2048 mult=2048 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ unit source, 2048 units for 1.6 mA
xcb base_cascode vbc base_source vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=2048 mult=2048 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xob iout vss base_cascode vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2048 mult=2048 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch, always on, so every unit sees the same drop

* bit 0
xs0 a0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=7.2 m=1 mult=1 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ unit source
xc0 b0 vbc a0 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xo0 iout c0_b b0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xd0 dump c0_d b0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xn0 c0_b c0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall turns the output switch on
xp0 c0_b c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise turns it off after the dump switch is on
xna0 c0_a c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpa0 c0_a c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xnd0 c0_d c0_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall turns the dump switch on
xpd0 c0_d c0_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise turns it off after the output switch is on

* bit 1
xs1 a1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=7.2 m=2 mult=2 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ unit source
xc1 b1 vbc a1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=2 mult=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xo1 iout c1_b b1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xd1 dump c1_d b1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xn1 c1_b c1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall turns the output switch on
xp1 c1_b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise turns it off after the dump switch is on
xna1 c1_a c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpa1 c1_a c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xnd1 c1_d c1_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall turns the dump switch on
xpd1 c1_d c1_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise turns it off after the output switch is on

* bit 2
xs2 a2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=7.2 m=4 mult=4 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ unit source
xc2 b2 vbc a2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=4 mult=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xo2 iout c2_b b2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xd2 dump c2_d b2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xn2 c2_b c2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall turns the output switch on
xp2 c2_b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise turns it off after the dump switch is on
xna2 c2_a c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpa2 c2_a c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xnd2 c2_d c2_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall turns the dump switch on
xpd2 c2_d c2_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise turns it off after the output switch is on

* bit 3
xs3 a3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=7.2 m=8 mult=8 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ unit source
xc3 b3 vbc a3 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=8 mult=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xo3 iout c3_b b3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xd3 dump c3_d b3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xn3 c3_b c3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall turns the output switch on
xp3 c3_b c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise turns it off after the dump switch is on
xna3 c3_a c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpa3 c3_a c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xnd3 c3_d c3_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall turns the dump switch on
xpd3 c3_d c3_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise turns it off after the output switch is on

* bit 4
xs4 a4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=7.2 m=16 mult=16 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ unit source
xc4 b4 vbc a4 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=16 mult=16 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xo4 iout c4_b b4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xd4 dump c4_d b4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xn4 c4_b c4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall turns the output switch on
xp4 c4_b c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise turns it off after the dump switch is on
xna4 c4_a c4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpa4 c4_a c4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xnd4 c4_d c4_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall turns the dump switch on
xpd4 c4_d c4_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise turns it off after the output switch is on

* bit 5
xs5 a5 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=7.2 m=32 mult=32 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ unit source
xc5 b5 vbc a5 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=32 mult=32 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xo5 iout c5_b b5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xd5 dump c5_d b5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xn5 c5_b c5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall turns the output switch on
xp5 c5_b c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise turns it off after the dump switch is on
xna5 c5_a c5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpa5 c5_a c5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xnd5 c5_d c5_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall turns the dump switch on
xpd5 c5_d c5_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise turns it off after the output switch is on

* bit 6
xs6 a6 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=7.2 m=64 mult=64 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ unit source
xc6 b6 vbc a6 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=64 mult=64 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xo6 iout c6_b b6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=64 mult=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xd6 dump c6_d b6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=64 mult=64 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xn6 c6_b c6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2 mult=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall turns the output switch on
xp6 c6_b c6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise turns it off after the dump switch is on
xna6 c6_a c6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xpa6 c6_a c6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
xnd6 c6_d c6_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=2 mult=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall turns the dump switch on
xpd6 c6_d c6_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise turns it off after the output switch is on

* bit 7
xs7 a7 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=7.2 m=128 mult=128 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ unit source
xc7 b7 vbc a7 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=128 mult=128 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xo7 iout c7_b b7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=128 mult=128 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xd7 dump c7_d b7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=128 mult=128 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xn7 c7_b c7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall turns the output switch on
xp7 c7_b c7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise turns it off after the dump switch is on
xna7 c7_a c7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the dump driver
xpa7 c7_a c7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=2 mult=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the dump driver
xnd7 c7_d c7_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall turns the dump switch on
xpd7 c7_d c7_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise turns it off after the output switch is on

* bit 8
xs8 a8 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=7.2 m=256 mult=256 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ unit source
xc8 b8 vbc a8 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=256 mult=256 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xo8 iout c8_b b8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=256 mult=256 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xd8 dump c8_d b8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=256 mult=256 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xn8 c8_b c8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=8 mult=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall turns the output switch on
xp8 c8_b c8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise turns it off after the dump switch is on
xna8 c8_a c8 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the dump driver
xpa8 c8_a c8 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=4 mult=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the dump driver
xnd8 c8_d c8_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=8 mult=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall turns the dump switch on
xpd8 c8_d c8_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise turns it off after the output switch is on

* bit 9
xs9 a9 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=5.4 l=7.2 m=512 mult=512 ad=1.566 as=1.566 pd=11.38 ps=11.38 $ unit source
xc9 b9 vbc a9 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 m=512 mult=512 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ unit cascode
xo9 iout c9_b b9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=512 mult=512 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xd9 dump c9_d b9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=512 mult=512 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ unit switch
xn9 c9_b c9 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=16 mult=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall turns the output switch on
xp9 c9_b c9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise turns it off after the dump switch is on
xna9 c9_a c9 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the dump driver
xpa9 c9_a c9 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=8 mult=8 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the dump driver
xnd9 c9_d c9_a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 m=16 mult=16 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast fall turns the dump switch on
xpd9 c9_d c9_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow rise turns it off after the output switch is on

* dump held at the output voltage
* a unit that moves from dump to output first charges its switch node to the output voltage, so any difference between the two is a code-dependent charge error
xmdump dump shift vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ low impedance up to 0.8 mA
xrshift dump shift vss sky130_fd_pr__res_high_po_0p35 l=20 $ 21 kohm, the level shift
xmshift shift regulate vss vss sky130_fd_pr__nfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 20 to 40 uA through the shift resistor
xcbypass dump shift sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, xmdump acts as a diode at high frequency
xcregulate regulate vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF, dominant pole near 7 MHz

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
