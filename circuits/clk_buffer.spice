* clk_buffer

.subckt clk_buffer in out vdd vss

* stage 1
xn1 s1 in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ about 3.5 fF on the ring output
xp1 s1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ p/n 2.15 for equal edges

* stage 2
xn2 s2 s1 vss vss sky130_fd_pr__nfet_01v8 w=2.3 l=0.15 nf=1 ad=0.667 as=0.667 pd=5.18 ps=5.18 $ taper 3.5
xp2 s2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=4.9 l=0.15 nf=2 ad=0.7105 as=1.421 pd=5.48 ps=10.96 $ taper 3.5

* stage 3
xn3 s3 s2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ taper 3.5
xp3 s3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=17 l=0.15 nf=8 ad=2.465 as=3.081 pd=19.32 ps=24.15 $ taper 3.5

* stage 4
xn4 out s3 vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=14 ad=4.06 as=4.64 pd=32.06 ps=36.64 $ taper 3.5, about 40 ps edges into 0.5 pF
xp4 out s3 vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=30 ad=8.7 as=9.28 pd=68.7 ps=73.28 $ taper 3.5

* wiring estimates
cw_s1 s1 vss 1f
cw_s2 s2 vss 3f
cw_s3 s3 vss 8f
cw_out out vss 20f

.ends clk_buffer
