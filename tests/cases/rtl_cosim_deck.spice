* devspread_ctrl in d_cosim with a frozen TDC reading that moves once

* reference and reset through 50 ohm with 0.5 ns edges
vref ref_src 0 pulse(0 1.8 10n 0.5n 0.5n 9.5n 20n)
rref ref_src ref 50
cw_ref ref 0 20f
vrst rst_src 0 pwl(0 0 35n 0 35.5n 1.8)
rrst rst_src rst 50
cw_rst rst 0 20f
vhigh high 0 1.8
vlow low 0 0
vrise rise 0 pwl(0 0 970n 0 970.5n 1.8)
vfall fall 0 pwl(0 1.8 970n 1.8 970.5n 0)

* thresholds and delays set here because XSPICE defaults to 1 ns
.model to_digital adc_bridge(in_low=0.7 in_high=1.1 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=100p t_fall=100p)
.model logic d_cosim(simulation="./devspread_cosim.so" delay=10p)

abridge_in [ref rst high low rise fall] [d_ref d_rst d_high d_low d_rise d_fall] to_digital

* the vector lists din[23] first: over, sign, q4..q0, s14..s0, rst_n, ref_clk
* ring s0..s14 = 1 0 1 0 1 1 0 1 0 1 0 1 0 1 0 and count 3 decode to phase 94, and
* from 970 ns s5..s10 flip to give phase 100 with sign 0, a code of -6 in one row
alogic [d_low d_fall
+ d_low d_low d_low d_high d_high
+ d_low d_high d_low d_high d_rise d_fall d_rise d_fall d_rise d_fall d_high d_low d_high d_low d_high
+ d_rst d_ref]
+ [d_lol d_lock d_byp d_m4 d_m3 d_m2 d_m1 d_m0 d_b3 d_b2 d_b1 d_b0
+ d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0] logic

abridge_out [d_lol d_lock d_byp d_m4 d_m3 d_m2 d_m1 d_m0 d_b3 d_b2 d_b1 d_b0
+ d_c9 d_c8 d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0]
+ [lol lock byp m4 m3 m2 m1 m0 b3 b2 b1 b0 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] to_analog

.control
set num_threads=1
tran 0.1n 1.2u
wrdata cosim_outputs.txt v(ref) v(byp) v(lock) v(lol) v(m4) v(m3) v(m2) v(m1) v(m0)
+ v(b3) v(b2) v(b1) v(b0) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
quit
.endc
.end
