* bias start-up and settling for a 10 ns and a 100 us supply ramp

.option method=trap klu
.param tstart=1u
.param tstop=112u
.csparam ramp_end_fast={tstart+10n}
.csparam ramp_end_slow={tstart+100u}

* supplies, 0.5 ohm of grid resistance each
vfast supply_fast 0 pwl(0 0 {tstart} 0 {tstart+10n} {vdd})
vslow supply_slow 0 pwl(0 0 {tstart} 0 {tstart+100u} {vdd})
rgrid_fast supply_fast vdd_fast 0.5
rgrid_slow supply_slow vdd_slow 0.5

* bypass request held to the end of the run, since the sequencer keeps it through the band
* search and the gain counts
vhold_fast hold_fast 0 pwl(0 0 {tstart} 0 {tstart+10n} {vdd})
vhold_slow hold_slow 0 pwl(0 0 {tstart} 0 {tstart+100u} {vdd})

* fast ramp, bias and dac at code 0 with the filter bypassed
xbyp_fast hold_fast 0 0 vdd_fast vdd_fast byp_fast sky130_fd_sc_hd__buf_2
xcode_fast 0 0 0 vdd_fast vdd_fast code_fast sky130_fd_sc_hd__buf_2
xbias_fast byp_fast vbp_fast vbc_fast vbn_fast vdd_fast 0 bias_gen
xdac_fast code_fast code_fast code_fast code_fast code_fast code_fast code_fast code_fast code_fast code_fast
+ vbp_fast vbc_fast iout_fast vdd_fast 0 dco_dac
vsense_fast iout_fast top_fast 0
xload_fast top_fast top_fast 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* slow ramp, same circuit
xbyp_slow hold_slow 0 0 vdd_slow vdd_slow byp_slow sky130_fd_sc_hd__buf_2
xcode_slow 0 0 0 vdd_slow vdd_slow code_slow sky130_fd_sc_hd__buf_2
xbias_slow byp_slow vbp_slow vbc_slow vbn_slow vdd_slow 0 bias_gen
xdac_slow code_slow code_slow code_slow code_slow code_slow code_slow code_slow code_slow code_slow code_slow
+ vbp_slow vbc_slow iout_slow vdd_slow 0 dco_dac
vsense_slow iout_slow top_slow 0
xload_slow top_slow top_slow 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

.control
set num_threads=1
tran 2n 112u 0 20n

* time from the supply at 90% to the last rise through 5% of the final current
* every figure starts from a value that fails, because a failed meas keeps the previous one
foreach ramp fast slow
  let ifinal = 0
  let supplied = 0
  let tsupply = -1
  let tcurrent = -1
  meas tran ifinal avg i(vsense_$ramp) from=108u to=112u
  let threshold = 0.05 * ifinal
  let supplied = 0.9 * v(supply_$ramp)[length(v(supply_$ramp)) - 1]
  meas tran tsupply when v(vdd_$ramp)=$&supplied rise=1
  meas tran tcurrent when i(vsense_$ramp)=$&threshold cross=last
  if ifinal > 1e-3 and supplied > 1 and tsupply > 0 and tcurrent > 0
    let delay = tcurrent - tsupply
    if delay < 0
      let delay = 0
    end
    let startup = delay * 1e6
    echo "startup_us = $&startup"

    * settling within 0.1% of the final current, from the end of the supply ramp. The last
    * point outside the band is found without meas, because a band edge that the current
    * never crosses would fail it.
    let deviation = abs(i(vsense_$ramp) / ifinal - 1)
    let outside = deviation gt 1e-3
    let last_outside = vecmax(outside * time)
    let ramp_end = ramp_end_$ramp
    if last_outside lt 108e-6
      let settle = last_outside - ramp_end
      if settle < 0
        let settle = 0
      end
      let settle = settle * 1e6
      echo "settle_us = $&settle"
    else
      echo "the current on the $ramp ramp is not within 0.1% of its final value over its last 4 us"
    end
  else
    echo "no start-up on the $ramp ramp, final current $&ifinal A"
  end
end

* cpu time of this run for the post script, in two -o options since the control parser splits at commas
shell ps -ww -o times -o args -C ngspice
.endc

.end
