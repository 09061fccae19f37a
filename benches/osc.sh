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
vdd=${SIGNOFF_VDD:-$(sed -n 's/^\.param vdd=//p' "$header" | tail -1)}
[[ -n $vdd ]] || { echo "osc: no supply voltage in SIGNOFF_VDD or $header" >&2; exit 1; }

mkdir -p "$run"
run=$(realpath "$run")
header=$(realpath "$header")
netlist=$(realpath "$netlist")
cd "$run"
rm -f osc_band*.txt osc*.log osc_op_values.txt osc_nodeset.spice osc_held_code*.spice osc_code*.spice osc_times.txt

# run lengths and steps from the typical band plan, scaled for the process corner
process=${SIGNOFF_PROCESS:-$corner}
case $process in
  tt) slow=0.95; fast=1.05 ;;
  ss) slow=0.8; fast=0.95 ;;
  ff) slow=1.0; fast=1.2 ;;
  *) slow=0.7; fast=1.35 ;;
esac
settle_ns=6
level() { if (( $1 )); then echo "$vdd"; else echo 0; fi; }
declare -A control
for code in 0 1023; do
  control[$code]=""
  for band in $(seq 0 15); do
    read -r tstep tstop < <(python3 -c "
f = (1.28 if $code == 0 else 1.715) / (1 + 0.09 * $band)
cycles = 20 if $code == 0 else 66
print(f'{1000 / (50 * $fast * f):.2f}p {$settle_ns + cycles / ($slow * f):.2f}n')")
    control[$code]+="alter vband0 dc = $(level $((band & 1)))
alter vband1 dc = $(level $(((band >> 1) & 1)))
alter vband2 dc = $(level $(((band >> 2) & 1)))
alter vband3 dc = $(level $(((band >> 3) & 1)))
tran $tstep $tstop 0 $tstep
wrdata osc_band${band}_code${code}.txt v(ring_out) v(prescaled)
destroy all
"
  done
done

cat > osc_circuit.spice <<END
.include $header
.include $netlist
.include $cells
.include $root/circuits/dco.spice

vsupply vdd 0 {vdd}
vground vss 0 0

* logic-facing inputs through kit buffers, set by alter between runs
vcode code_source vss dc 0
vband0 band0_source vss dc 0
vband1 band1_source vss dc 0
vband2 band2_source vss dc 0
vband3 band3_source vss dc 0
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

# held-ring operating points, which seed every run of their code
# A plain op ignores the ring's .ic and lands at its midpoint, and nodesets from it cost each run thousands
# of gmin steps. The band only switches the bank, so band 0's solution serves all 16 bands.
cat > osc_op.spice <<END
oscillator bench operating points
.include osc_circuit.spice
.options method=trap klu
.control
set num_threads=1
save v(ring_out)
tran 1p 2p
alter vcode dc = $vdd
tran 1p 2p
quit 0
.endc
.end
END
ngspice -b osc_op.spice > osc_op.log 2>&1 || { echo "osc: operating point failed, see $run/osc_op.log" >&2; exit 1; }
if grep -qiE '^(error|fatal)|timestep too small|singular matrix' osc_op.log; then
  echo "osc: no operating point, see $run/osc_op.log" >&2
  exit 1
fi
python3 "$root/benches/osc_figures.py" --nodesets osc_op.log "$run"

for code in 0 1023; do
  cat > osc_code$code.spice <<END
oscillator bench, code $code
.include osc_circuit.spice
.include osc_held_code$code.spice
.options method=trap klu
.control
set num_threads=1
save v(ring_out) v(prescaled)
alter vcode dc = $(level $((code == 1023)))
${control[$code]}
quit 0
.endc
.end
END
  ngspice -b osc_code$code.spice > osc_code$code.log 2>&1 || { echo "osc: ngspice failed, see $run/osc_code$code.log" >&2; exit 1; }
  if grep -qiE '^(error|fatal)|timestep too small|singular matrix' osc_code$code.log; then
    echo "osc: ngspice reported an error, see $run/osc_code$code.log" >&2
    exit 1
  fi
done

python3 "$root/benches/osc_figures.py" --vdd "$vdd" --settle "${settle_ns}e-9" "$run"

times > osc_times.txt
python3 "$root/benches/cpu_minutes.py" shell osc_times.txt
