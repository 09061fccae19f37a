.subckt gro en en_b s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 vdd vss

* the switches sit next to the output so that a stopped node shares no charge with the stage's inner nodes
* skip inputs come from odd distances only, which keeps the ring logically a plain 15-stage inverting ring
* a held node sees only its two switches, off with vgs = 0; at ff and 125 c a regular-vt pmos leaks about
* 0.14 ua per um there (an nmos under 0.2 na), so the supply switch is high-vt and the ground switch stays regular
* both switches have two fingers with the drain shared on the output, which halves their junction there

* stage 0
xpgate0 s0 en_b up0 vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ supply switch, high-vt: its leak at ff 125 c is 160 times smaller, and 8 um wins back the ss speed
xngate0 s0 en down0 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=0.58 ps=3.66 $ ground switch, regular vt leaks under 1 na when held; 2.5 um for the ss speed
xpmain0 up0 s14 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ main input, 2.8 um so that a rising and a falling node meet on either side of the readout threshold
xnmain0 down0 s14 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ main input, lvt for speed at ss, balanced against the pull-up
xpskip3_0 up0 s12 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ skip input from three stages back, equal weight to the main input
xnskip3_0 down0 s12 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as its pmos, lvt
xpskip5_0 up0 s10 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ skip input from five stages back, equal weight
xnskip5_0 down0 s10 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as its pmos, lvt
cw_s0 s0 vss 4f $ wire estimate, three skip routes and the readout tap

* stage 1
xpgate1 s1 en_b up1 vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ as stage 0
xngate1 s1 en down1 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=0.58 ps=3.66 $ as stage 0
xpmain1 up1 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnmain1 down1 s0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
xpskip3_1 up1 s13 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnskip3_1 down1 s13 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
xpskip5_1 up1 s11 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnskip5_1 down1 s11 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
cw_s1 s1 vss 4f

* stage 2
xpgate2 s2 en_b up2 vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ as stage 0
xngate2 s2 en down2 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=0.58 ps=3.66 $ as stage 0
xpmain2 up2 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnmain2 down2 s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
xpskip3_2 up2 s14 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnskip3_2 down2 s14 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
xpskip5_2 up2 s12 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnskip5_2 down2 s12 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
cw_s2 s2 vss 4f

* stage 3
xpgate3 s3 en_b up3 vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ as stage 0
xngate3 s3 en down3 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=0.58 ps=3.66 $ as stage 0
xpmain3 up3 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnmain3 down3 s2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
xpskip3_3 up3 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnskip3_3 down3 s0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
xpskip5_3 up3 s13 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnskip5_3 down3 s13 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
cw_s3 s3 vss 4f

* stage 4
xpgate4 s4 en_b up4 vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ as stage 0
xngate4 s4 en down4 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=0.58 ps=3.66 $ as stage 0
xpmain4 up4 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnmain4 down4 s3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
xpskip3_4 up4 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnskip3_4 down4 s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
xpskip5_4 up4 s14 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnskip5_4 down4 s14 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
cw_s4 s4 vss 4f

* stage 5
xpgate5 s5 en_b up5 vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ as stage 0
xngate5 s5 en down5 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=0.58 ps=3.66 $ as stage 0
xpmain5 up5 s4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnmain5 down5 s4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
xpskip3_5 up5 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnskip3_5 down5 s2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
xpskip5_5 up5 s0 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnskip5_5 down5 s0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
cw_s5 s5 vss 4f

* stage 6
xpgate6 s6 en_b up6 vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ as stage 0
xngate6 s6 en down6 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=0.58 ps=3.66 $ as stage 0
xpmain6 up6 s5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnmain6 down6 s5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
xpskip3_6 up6 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnskip3_6 down6 s3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
xpskip5_6 up6 s1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnskip5_6 down6 s1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
cw_s6 s6 vss 4f

* stage 7
xpgate7 s7 en_b up7 vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ as stage 0
xngate7 s7 en down7 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=0.58 ps=3.66 $ as stage 0
xpmain7 up7 s6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnmain7 down7 s6 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
xpskip3_7 up7 s4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnskip3_7 down7 s4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
xpskip5_7 up7 s2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnskip5_7 down7 s2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
cw_s7 s7 vss 4f

* stage 8
xpgate8 s8 en_b up8 vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ as stage 0
xngate8 s8 en down8 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=0.58 ps=3.66 $ as stage 0
xpmain8 up8 s7 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnmain8 down8 s7 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
xpskip3_8 up8 s5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnskip3_8 down8 s5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
xpskip5_8 up8 s3 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnskip5_8 down8 s3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
cw_s8 s8 vss 4f

* stage 9
xpgate9 s9 en_b up9 vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ as stage 0
xngate9 s9 en down9 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=0.58 ps=3.66 $ as stage 0
xpmain9 up9 s8 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnmain9 down9 s8 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
xpskip3_9 up9 s6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnskip3_9 down9 s6 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
xpskip5_9 up9 s4 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnskip5_9 down9 s4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
cw_s9 s9 vss 4f

* stage 10
xpgate10 s10 en_b up10 vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ as stage 0
xngate10 s10 en down10 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=0.58 ps=3.66 $ as stage 0
xpmain10 up10 s9 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnmain10 down10 s9 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
xpskip3_10 up10 s7 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnskip3_10 down10 s7 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
xpskip5_10 up10 s5 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnskip5_10 down10 s5 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
cw_s10 s10 vss 4f

* stage 11
xpgate11 s11 en_b up11 vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ as stage 0
xngate11 s11 en down11 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=0.58 ps=3.66 $ as stage 0
xpmain11 up11 s10 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnmain11 down11 s10 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
xpskip3_11 up11 s8 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnskip3_11 down11 s8 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
xpskip5_11 up11 s6 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnskip5_11 down11 s6 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
cw_s11 s11 vss 4f

* stage 12
xpgate12 s12 en_b up12 vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ as stage 0
xngate12 s12 en down12 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=0.58 ps=3.66 $ as stage 0
xpmain12 up12 s11 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnmain12 down12 s11 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
xpskip3_12 up12 s9 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnskip3_12 down12 s9 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
xpskip5_12 up12 s7 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnskip5_12 down12 s7 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
cw_s12 s12 vss 4f

* stage 13
xpgate13 s13 en_b up13 vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ as stage 0
xngate13 s13 en down13 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=0.58 ps=3.66 $ as stage 0
xpmain13 up13 s12 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnmain13 down13 s12 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
xpskip3_13 up13 s10 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnskip3_13 down13 s10 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
xpskip5_13 up13 s8 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnskip5_13 down13 s8 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
cw_s13 s13 vss 4f

* stage 14
xpgate14 s14 en_b up14 vdd sky130_fd_pr__pfet_01v8_hvt w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16 $ as stage 0
xngate14 s14 en down14 vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 ad=0.3625 as=0.725 pd=0.58 ps=3.66 $ as stage 0
xpmain14 up14 s13 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnmain14 down14 s13 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
xpskip3_14 up14 s11 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnskip3_14 down14 s11 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
xpskip5_14 up14 s9 vdd vdd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ as stage 0
xnskip5_14 down14 s9 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ as stage 0
cw_s14 s14 vss 4f

* switch gate lines along the 15 stages, estimated
cw_en en vss 20f
cw_en_b en_b vss 20f
.ends gro
