* dco_dac static currents, dnl and switching charge at the major carries

.option method=trap klu

* supply, bias and code drivers
vsupply vdd 0 {vdd}
vbyp byp_in 0 0
xbyp byp_in 0 0 vdd vdd byp sky130_fd_sc_hd__buf_2
xbias byp vbp vbc vbn vdd 0 bias_gen
v0 d0 0 0
v1 d1 0 0
v2 d2 0 0
v3 d3 0 0
v4 d4 0 0
v5 d5 0 0
v6 d6 0 0
v7 d7 0 0
v8 d8 0 0
v9 d9 0 0
xbuf0 d0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbuf1 d1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xbuf2 d2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xbuf3 d3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xbuf4 d4 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xbuf5 d5 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2
xbuf6 d6 0 0 vdd vdd c6 sky130_fd_sc_hd__buf_2
xbuf7 d7 0 0 vdd vdd c7 sky130_fd_sc_hd__buf_2
xbuf8 d8 0 0 vdd vdd c8 sky130_fd_sc_hd__buf_2
xbuf9 d9 0 0 vdd vdd c9 sky130_fd_sc_hd__buf_2
xdut c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 vbp vbc iout vdd 0 dco_dac

* stand-in for the ring top node, about 1 V at 2 mA, with the ring's 6 pF decoupling capacitor
vsense iout top 0
xload top top 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdecouple top 0 sky130_fd_pr__cap_mim_m3_1 w=55 l=55

.control
set num_threads=1
op
set high = $&v(vdd)

* one operating point for each code, end points first, then each carry after the code below it
set carry = 0
set carries = 0
set worst = -1
foreach code 0 1023 1 2 3 4 7 8 15 16 31 32 63 64 127 128 255 256 511 512
  let k = 0
  while k < 10
    let level = $high * (floor($code / 2^k) - 2 * floor($code / 2^(k + 1)))
    alter v$&k dc = $&level
    let k = k + 1
  end
  op
  if $code = 0
    set lowest = $curplot
  end
  if $code = 1023
    set highest = $curplot
  end
  if $carry = 1
    let lsb = 0
    let lsb = ({$highest}.vsense#branch - {$lowest}.vsense#branch) / 1023
    let dnl = (vsense#branch - {$previous}.vsense#branch) / lsb - 1
    let magnitude = abs(dnl)
    echo "dnl_carry_$code = $&dnl"
    if lsb > 0 and magnitude > $worst
      set worst = $&magnitude
    end
    let counted = $carries + 1
    set carries = $&counted
    set carry = 0
  else
    if $code > 0 and $code < 512
      set carry = 1
    end
  end
  if $code = 512
    set middle = $curplot
  end
  set previous = $curplot
end

* the figure needs every carry and a rising output
let lsb = 0
let lsb = ({$highest}.vsense#branch - {$lowest}.vsense#branch) / 1023
let code0 = 1e3 * {$lowest}.vsense#branch
let code512 = 1e3 * {$middle}.vsense#branch
let code1023 = 1e3 * {$highest}.vsense#branch
let step = 1e6 * lsb
echo "iout_code0_ma = $&code0"
echo "iout_code512_ma = $&code512"
echo "iout_code1023_ma = $&code1023"
echo "lsb_ua = $&step"
if lsb > 0 and $carries = 9 and $worst >= 0
  echo "dnl_lsb = $worst"
else
  echo "no dnl, lsb $&lsb A after $carries carries"
end

* charge moved by a step across each major carry and back, less that of an ideal one-code step, over 100 ns each
* each carry starts from its own operating point, because a drift left by a large code step reads as carry charge
* gear, because trap rings on the probe current at these step sizes and the integral follows the ringing
option method=gear trtol=1 reltol=1e-4
set carry_worst = -1
set carry_runs = 0
foreach upper 256 512 768
  let lower = $upper - 1
  let k = 0
  while k < 10
    let low = $high * (floor(lower / 2^k) - 2 * floor(lower / 2^(k + 1)))
    let up = $high * (floor($upper / 2^k) - 2 * floor($upper / 2^(k + 1)))
    set source = v$&k
    alter $source pwl = [ 0 $&low 10n $&low 10.2n $&up 110n $&up 110.2n $&low 210n $&low ]
    let k = k + 1
  end
  tran 10p 210n 0 1n
  let iout_below = 0
  let iout_above = 0
  let iout_back = 0
  let charge_rise = 0
  let charge_fall = 0
  meas tran iout_below avg i(vsense) from=2n to=10n
  meas tran iout_above avg i(vsense) from=102n to=110n
  meas tran iout_back avg i(vsense) from=202n to=210n
  let excess_rise = i(vsense) - iout_below
  let excess_fall = i(vsense) - iout_above
  meas tran charge_rise integ excess_rise from=10n to=110n
  meas tran charge_fall integ excess_fall from=110n to=210n
  let error_rise = 1e15 * (charge_rise - (iout_above - iout_below) * 100n)
  let error_fall = 1e15 * (charge_fall - (iout_back - iout_above) * 100n)
  if iout_above > iout_below and iout_back < iout_above
    echo "carry_{$upper}_rise_fc = $&error_rise"
    echo "carry_{$upper}_fall_fc = $&error_fall"
    let magnitude = max(abs(error_rise), abs(error_fall))
    if magnitude > $carry_worst
      set carry_worst = $&magnitude
    end
    let counted = $carry_runs + 1
    set carry_runs = $&counted
  else
    echo "no carry step at $upper, $&iout_below A below, $&iout_above A above, $&iout_back A back"
  end
end
if $carry_runs = 3
  echo "carry_fc = $carry_worst"
end

* cpu time of this run for the post script, in two -o options since the control parser splits at commas
shell ps -ww -o times -o args -C ngspice
.endc

.end
