* dco_dac charge error of a step across the major carry, 511 to 512 and back

.option method=trap

* supply, bias released after 0.5 us, codes through one kit buffer a bit as the logic drives them
vsupply vdd 0 {vdd}
vbyp byp_in 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0)
xbyp byp_in 0 0 vdd vdd byp sky130_fd_sc_hd__buf_2
vlow low_in 0 pwl(0 {vdd} 1.5u {vdd} 1.5002u 0 1.7u 0 1.7002u {vdd})
vhigh high_in 0 pwl(0 0 1.5u 0 1.5002u {vdd} 1.7u {vdd} 1.7002u 0)
xbuf0 low_in 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbuf1 low_in 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xbuf2 low_in 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xbuf3 low_in 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xbuf4 low_in 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xbuf5 low_in 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2
xbuf6 low_in 0 0 vdd vdd c6 sky130_fd_sc_hd__buf_2
xbuf7 low_in 0 0 vdd vdd c7 sky130_fd_sc_hd__buf_2
xbuf8 low_in 0 0 vdd vdd c8 sky130_fd_sc_hd__buf_2
xbuf9 high_in 0 0 vdd vdd c9 sky130_fd_sc_hd__buf_2
xbias byp vbp vbc vbn vdd 0 bias_gen
xdut c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 vbp vbc iout vdd 0 dco_dac

* stand-in for the ring top node, about 1 V at 2 mA, with the ring's 6 pF decoupling capacitor
vsense iout top 0
xload top top 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdecouple top 0 sky130_fd_pr__cap_mim_m3_1 w=55 l=55

.control
set num_threads=1
tran 10p 1.9u 1.4u 10p

* output charge over 100 ns after each step, less that of an ideal one-code step
let before = 0
let after = 0
let rise = 0
let fall = 0
meas tran before avg i(vsense) from=1.45u to=1.5u
meas tran after avg i(vsense) from=1.65u to=1.7u
let excess_rise = i(vsense) - before
let excess_fall = i(vsense) - after
meas tran rise integ excess_rise from=1.5u to=1.6u
meas tran fall integ excess_fall from=1.7u to=1.8u
let ideal = (after - before) * 100n
let error_rise = 1e15 * (rise - ideal)
let error_fall = 1e15 * (fall + ideal)
let worst = max(abs(error_rise), abs(error_fall))
if after > before and before > 0
  echo "carry_error_rise_fc = $&error_rise"
  echo "carry_error_fall_fc = $&error_fall"
  echo "carry_error_fc = $&worst"
else
  echo "no carry step, $&before A before and $&after A after"
end
.endc

.end
