* devspread analog top: leaves and kit cells only
.subckt devspread_analog ref_in c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 b0 b1 b2 b3 byp
+ p_in0 p_in1 p_in2 p_in3 p_in4 ref_clk s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14
+ q0 q1 q2 q3 q4 sign over div clk_out mon_clk vdd vss

xrx ref_in ref_raw vdd vss ref_receiver
* ref_clk leaves for the logic through its own buffer so the logic load stays off the tdc start edge
xref ref_raw vss vss vdd vdd ref_clk sky130_fd_sc_hd__buf_4
xtdc ref_raw div s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 q0 q1 q2 q3 q4 sign over vdd vss tdc

xdco c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 b0 b1 b2 b3 byp osc vdd vss dco
xdiv osc p_in0 p_in1 p_in2 p_in3 p_in4 div vdd vss divider
xbuf osc clk_out vdd vss clk_buffer
xpre osc mon_clk vdd vss mon_prescaler
.ends devspread_analog
