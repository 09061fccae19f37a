#!/bin/bash
set -euo pipefail

root=$(pwd)
band=${OSC_BAND:?OSC_BAND is not set}
codes=${OSC_CODES:?OSC_CODES is not set}
header=$(realpath "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}")
netlist=$(realpath "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}")
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
cells=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
vdd=${SIGNOFF_VDD:-$(sed -n 's/^\.param vdd=//p' "$header" | tail -1)}

mkdir -p "$run"
run=$(realpath "$run")
cd "$run"
rm -f slope_code*.txt slope_current.txt slope*.log

control=""
for code in $codes; do
  for i in $(seq 0 9); do
    control+="alterparam bit$i=$(((code >> i) & 1))
"
  done
  control+="reset
tran 12p 60n 0 12p
meas tran supply_current avg i(vsupply_dco) from=25n to=60n
echo \"code$code supply_current \$&supply_current\" >> slope_current.txt
wrdata slope_code$code.txt v(ring_out)
"
done

cat > slope.spice <<END
oscillator code slope
.include $header
.include $netlist
.include $cells
.include $root/circuits/dco.spice
.param $(for i in $(seq 0 9); do echo -n "bit$i=0 "; done)

* the dco has its own supply source so that its current can be read
vsupply vdd 0 {vdd}
vsupply_dco vdd_dco 0 {vdd}
vground vss 0 0

* logic-facing inputs through kit buffers
$(for i in $(seq 0 9); do echo "vcode$i code${i}_source vss {bit$i*vdd}"; echo "xcode$i code${i}_source vss vss vdd vdd c$i sky130_fd_sc_hd__buf_2"; done)
$(for i in $(seq 0 3); do echo "vband$i band${i}_source vss $(((band >> i) & 1 ? 1 : 0))"; done | sed "s/ 1\$/ {vdd}/")
$(for i in $(seq 0 3); do echo "xband$i band${i}_source vss vss vdd vdd b$i sky130_fd_sc_hd__buf_2"; done)
* byp is released as after the bias wait, and the ring is measured once the kick has settled
vbypass bypass_source vss pwl(0 {vdd} 1n {vdd} 1.1n 0)
xbypass bypass_source vss vss vdd vdd byp sky130_fd_sc_hd__buf_2

xdco c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 b0 b1 b2 b3 byp ring_out vdd_dco vss dco

* loads on out
xbuffer ring_out clock_out vdd vss clk_buffer
c_tree clock_out vss 0.5p
xprescaler ring_out prescaled vdd vss mon_prescaler
xdivider ring_out vss vss divider_out divider_modout vdd vss div23

.ic v(xdco.n1)=0 v(xdco.n2)={vdd*0.7} v(xdco.n3)=0
* options in the netlist, because reset drops those of the control section's option command
.options method=trap klu
.control
set num_threads=1
$control
quit 0
.endc
.end
END

ngspice -b slope.spice > slope.log 2>&1 || { echo "osc_slope: ngspice failed, see $run/slope.log" >&2; exit 1; }
python3 "$root/benches/osc/osc_figures.py" --vdd "$vdd" --settle 25e-9 --slope "$run"
