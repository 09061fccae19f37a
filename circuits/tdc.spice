.subckt tdc ref div s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 q0 q1 q2 q3 q4 sign over vdd vss

xwindow ref div en en_b window_sign window_over vdd vss tdc_window
xring en en_b r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 r10 r11 r12 r13 r14 vdd vss gro

* the logic reads s0 from the counter's restored clock, so one decision serves both
* a ring node frozen near a threshold then gives either the state before or the state after its edge, with the count to match
xcounter s0_ring s0_counted c0 c1 c2 c3 c4 vdd vss tdc_counter

* readout buffers
xbuf_s0 r0 vss vss vdd vdd s0_ring sky130_fd_sc_hd__buf_1 $ same load on r0 as on every other ring node
xbuf_s0_read s0_counted vss vss vdd vdd s0 sky130_fd_sc_hd__buf_1 $ minimum, the logic input is its only load
xbuf_s1 r1 vss vss vdd vdd s1 sky130_fd_sc_hd__buf_1 $ minimum, one logic input each
xbuf_s2 r2 vss vss vdd vdd s2 sky130_fd_sc_hd__buf_1 $ minimum, one logic input each
xbuf_s3 r3 vss vss vdd vdd s3 sky130_fd_sc_hd__buf_1 $ minimum, one logic input each
xbuf_s4 r4 vss vss vdd vdd s4 sky130_fd_sc_hd__buf_1 $ minimum, one logic input each
xbuf_s5 r5 vss vss vdd vdd s5 sky130_fd_sc_hd__buf_1 $ minimum, one logic input each
xbuf_s6 r6 vss vss vdd vdd s6 sky130_fd_sc_hd__buf_1 $ minimum, one logic input each
xbuf_s7 r7 vss vss vdd vdd s7 sky130_fd_sc_hd__buf_1 $ minimum, one logic input each
xbuf_s8 r8 vss vss vdd vdd s8 sky130_fd_sc_hd__buf_1 $ minimum, one logic input each
xbuf_s9 r9 vss vss vdd vdd s9 sky130_fd_sc_hd__buf_1 $ minimum, one logic input each
xbuf_s10 r10 vss vss vdd vdd s10 sky130_fd_sc_hd__buf_1 $ minimum, one logic input each
xbuf_s11 r11 vss vss vdd vdd s11 sky130_fd_sc_hd__buf_1 $ minimum, one logic input each
xbuf_s12 r12 vss vss vdd vdd s12 sky130_fd_sc_hd__buf_1 $ minimum, one logic input each
xbuf_s13 r13 vss vss vdd vdd s13 sky130_fd_sc_hd__buf_1 $ minimum, one logic input each
xbuf_s14 r14 vss vss vdd vdd s14 sky130_fd_sc_hd__buf_1 $ minimum, one logic input each
xbuf_q0 c0 vss vss vdd vdd q0 sky130_fd_sc_hd__buf_1 $ minimum, one logic input each
xbuf_q1 c1 vss vss vdd vdd q1 sky130_fd_sc_hd__buf_1 $ minimum, one logic input each
xbuf_q2 c2 vss vss vdd vdd q2 sky130_fd_sc_hd__buf_1 $ minimum, one logic input each
xbuf_q3 c3 vss vss vdd vdd q3 sky130_fd_sc_hd__buf_1 $ minimum, one logic input each
xbuf_q4 c4 vss vss vdd vdd q4 sky130_fd_sc_hd__buf_1 $ minimum, one logic input each
xbuf_sign window_sign vss vss vdd vdd sign sky130_fd_sc_hd__buf_1 $ minimum, one logic input each
xbuf_over window_over vss vss vdd vdd over sky130_fd_sc_hd__buf_1 $ minimum, one logic input each
.ends tdc
