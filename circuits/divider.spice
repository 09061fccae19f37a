.subckt divider in p_in0 p_in1 p_in2 p_in3 p_in4 div vdd vss

xcell1 in p0 modout2 out1 modout1 vdd vss div23
xcell2 out1 p1 modout3 out2 modout2 vdd vss div23
xcell3 out2 p2 modin3 out3 modout3 vdd vss div23
xcell4 in4 p3 vdd out4 modout4 vdd vss div23

* range extension, cell 3 ends the chain while p4 is low
xextend modout4 p4 vss vss vdd vdd modin3 sky130_fd_sc_hd__or2b_1
* cell 4 is stopped while it is out of the chain, so it restarts in the state that a four-cell cycle left
xgate out3 p4 vss vss vdd vdd in4 sky130_fd_sc_hd__dlclkp_1

xretime in modout1 retimed retimed p_in0 p_in1 p_in2 p_in3 p_in4 p0 p1 p2 p3 p4 vdd vss div_retime
xbuffer retimed vss vss vdd vdd div sky130_fd_sc_hd__buf_2

.ends divider
