* dco_dac charge error of a step across the major carry, 511 to 512 and back

* gear, because trap rings on the probe current and its charges move by several fC with the maximum step
.option method=gear trtol=1 reltol=1e-4

* supply, bias released after 0.5 us, codes through one kit buffer a bit as the logic drives them
vsupply vdd 0 {vdd}
vbyp byp_in 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0)
xbyp byp_in 0 0 vdd vdd byp sky130_fd_sc_hd__buf_2

* step 19.5 us after the release, eight time constants of the vbc filter at its slowest corner
* at ff and 125 C the vbc join still leaks once it is off, and the output drifts while vbc rises by 22 mV
vlow low_in 0 pwl(0 {vdd} 20u {vdd} 20.0002u 0 20.2u 0 20.2002u {vdd})
vhigh high_in 0 pwl(0 0 20u 0 20.0002u {vdd} 20.2u {vdd} 20.2002u 0)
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
tran 10p 20.4u 19.9u 1n

* output charge over 100 ns after each step, less that of an ideal one-code step
let before = 0
let after = 0
let rise = 0
let fall = 0
meas tran before avg i(vsense) from=19.95u to=20u
meas tran after avg i(vsense) from=20.15u to=20.2u
let excess_rise = i(vsense) - before
let excess_fall = i(vsense) - after
meas tran rise integ excess_rise from=20u to=20.1u
meas tran fall integ excess_fall from=20.2u to=20.3u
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

* cpu time of this run, in two -o options since the control parser splits at commas
shell ps -ww -o times -o args -C ngspice
.endc

.end
