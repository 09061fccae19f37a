* clk_buffer into the 0.5 pF tree at 0.8, 1.0 and 1.2 GHz

.option method=trap klu
.param freq=1.2g
.param period={1/freq}

* ring-like edges from kit inverters behind 1 kohm
vdrive vdd 0 {vdd}
vhalf half 0 {vdd/2}
vpulse pulse 0 pulse(0 {vdd} 0 30p 30p {period/2-30p} {period})
rsource pulse edge 1k
xshape edge 0 0 vdd vdd edge_b sky130_fd_sc_hd__inv_1
xring edge_b 0 0 vdd vdd ring sky130_fd_sc_hd__inv_4

* buffer on its own supply
vbuffer vdd_buffer 0 {vdd}
xdut ring out vdd_buffer 0 clk_buffer
cload out 0 0.5p

.control
set num_threads=1

* every figure starts from a value that fails, because a failed meas keeps the previous one
foreach f 0.8g 1.0g 1.2g
  alterparam freq=$f
  reset
  tran 1p 30n 0 5p
  let vh = v(half)[0]
  let tskip = 20n
  let t_rise = -1
  let t_fall = -1
  let t_next = -1
  let t_in = -1
  let t_in_fall = -1
  let t_in_next = -1
  let t_out = -1
  let supply = 0
  meas tran t_rise when v(out)=$&vh rise=1 td=$&tskip
  meas tran t_fall when v(out)=$&vh fall=1 td=$&t_rise
  meas tran t_next when v(out)=$&vh rise=2 td=$&tskip
  meas tran t_in when v(ring)=$&vh rise=1 td=$&tskip
  meas tran t_in_fall when v(ring)=$&vh fall=1 td=$&t_in
  meas tran t_in_next when v(ring)=$&vh rise=2 td=$&tskip
  meas tran t_out when v(out)=$&vh rise=1 td=$&t_in
  meas tran supply avg i(vbuffer) from=$&t_rise to=$&t_next
  if t_rise > 0 and t_fall > t_rise and t_next > t_fall and t_in > 0 and t_in_fall > t_in and t_in_next > t_in_fall and t_out > t_in
    let duty = 100 * (t_fall - t_rise) / (t_next - t_rise)
    let duty_in = 100 * (t_in_fall - t_in) / (t_in_next - t_in)
    let shift = duty - duty_in
    let delay = 1e12 * (t_out - t_in)
    let power = -1e3 * supply * vh * 2
    let frequency = 1e-9 / (t_next - t_rise)
    echo "frequency_ghz = $&frequency"
    echo "duty_in_pct = $&duty_in"
    echo "duty_pct = $&duty"
    echo "duty_shift_pct = $&shift"
    echo "delay_ps = $&delay"
    echo "power_mw = $&power"
  else
    echo "no clean edges at $f"
  end
end
.endc

.end
