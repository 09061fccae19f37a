#!/bin/bash
set -euo pipefail

root=$(pwd)
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
corner=${SIGNOFF_CORNER:-unknown}
cells=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

for file in "$header" "$netlist" "$cells" "$root/circuits/dco.spice"; do
  [[ -r $file ]] || { echo "osc: cannot read $file" >&2; exit 1; }
done
command -v ngspice >/dev/null || { echo "osc: ngspice not found" >&2; exit 1; }

mkdir -p "$run"
run=$(realpath "$run")
header=$(realpath "$header")
netlist=$(realpath "$netlist")
cd "$run"
rm -f osc_band*.txt osc*.log osc_op_values.txt osc_nodeset.spice osc_times.txt

# run lengths and steps from the typical band plan, scaled for the process corner
process=${SIGNOFF_PROCESS:-$corner}
case $process in
  tt) slow=0.95; fast=1.05 ;;
  ss) slow=0.8; fast=0.95 ;;
  ff) slow=1.0; fast=1.2 ;;
  *) slow=0.7; fast=1.35 ;;
esac
settle_ns=6
control=""
for band in $(seq 0 15); do
  for code in 0 1023; do
    read -r tstep tstop < <(python3 -c "
f = (1.28 if $code == 0 else 1.715) / (1 + 0.09 * $band)
cycles = 24 if $code == 0 else 66
print(f'{1000 / (50 * $fast * f):.2f}p {$settle_ns + cycles / ($slow * f):.2f}n')")
    control+="alterparam band0=$((band & 1))
alterparam band1=$(((band >> 1) & 1))
alterparam band2=$(((band >> 2) & 1))
alterparam band3=$(((band >> 3) & 1))
alterparam code=$((code == 1023))
reset
tran $tstep $tstop 0 $tstep
wrdata osc_band${band}_code${code}.txt v(ring_out) v(prescaled)
"
  done
done

cat > osc_circuit.spice <<END
.include $header
.include $netlist
.include $cells
.include $root/circuits/dco.spice
.param band0=0 band1=0 band2=0 band3=0 code=0

vsupply vdd 0 {vdd}
vground vss 0 0

* logic-facing inputs through kit buffers
vcode code_source vss {code*vdd}
vband0 band0_source vss {band0*vdd}
vband1 band1_source vss {band1*vdd}
vband2 band2_source vss {band2*vdd}
vband3 band3_source vss {band3*vdd}
* byp stays high, because its release kicks the ring by several percent for about 20 ns
vbypass bypass_source vss {vdd}
* one buffer serves the ten code lines, which are equal in every run here
xcode code_source vss vss vdd vdd code_line sky130_fd_sc_hd__buf_2
$(for i in $(seq 0 3); do echo "xband$i band${i}_source vss vss vdd vdd b$i sky130_fd_sc_hd__buf_2"; done)
xbypass bypass_source vss vss vdd vdd byp sky130_fd_sc_hd__buf_2

xdco code_line code_line code_line code_line code_line code_line code_line code_line code_line code_line b0 b1 b2 b3 byp ring_out vdd vss dco

* loads on out
xbuffer ring_out clock_out vdd vss clk_buffer
c_tree clock_out vss 0.5p
xprescaler ring_out prescaled vdd vss mon_prescaler
xdivider ring_out vss vss divider_out divider_modout vdd vss div23

.ic v(xdco.n1)=0 v(xdco.n2)={vdd*0.7} v(xdco.n3)=0
END

# one operating point first, whose node voltages seed every later one (each takes seconds from scratch)
cat > osc_op.spice <<END
oscillator bench operating point
.include osc_circuit.spice
.control
set num_threads=1
op
print all > osc_op_values.txt
quit 0
.endc
.end
END
ngspice -b osc_op.spice > osc_op.log 2>&1 || { echo "osc: operating point failed, see $run/osc_op.log" >&2; exit 1; }
if [[ ! -s osc_op_values.txt ]] || grep -qiE '^(error|fatal)' osc_op.log; then
  echo "osc: no operating point, see $run/osc_op.log" >&2
  exit 1
fi
awk '$2 == "=" && $1 !~ /#/ { printf ".nodeset v(%s)=%s\n", $1, $3 }' osc_op_values.txt > osc_nodeset.spice

cat > osc.spice <<END
oscillator bench
.include osc_circuit.spice
.include osc_nodeset.spice
* options in the netlist, because reset drops those set by the control section's option command
.options method=trap klu
.control
set num_threads=1
$control
quit 0
.endc
.end
END

ngspice -b osc.spice > osc.log 2>&1 || { echo "osc: ngspice failed, see $run/osc.log" >&2; exit 1; }
if grep -qiE '^(error|fatal)|timestep too small|singular matrix' osc.log; then
  echo "osc: ngspice reported an error, see $run/osc.log" >&2
  exit 1
fi

python3 "$root/benches/osc_figures.py" --vdd "${SIGNOFF_VDD:-$(sed -n 's/^\.param vdd=//p' "$header" | tail -1)}" \
  --settle "${settle_ns}e-9" "$run"

times > osc_times.txt
python3 "$root/benches/cpu_minutes.py" shell osc_times.txt
