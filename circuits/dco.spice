.subckt dco c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 b0 b1 b2 b3 byp out vdd vss
xbias byp vbp vbc vbn vdd vss bias_gen
xdac c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 vbp vbc iring vdd vss dco_dac
xring iring n1 n2 n3 out vdd vss dco_ring
xbank n1 n2 n3 b0 b1 b2 b3 vdd vss dco_bank
.ends dco
