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
rm -f osc_band*.txt osc*.log osc_op*.spice osc_held_code*.spice osc_code*.spice osc_loads.spice osc_running.spice osc_times.txt

# run lengths and steps from the typical band plan, scaled for the process corner
# The factors bound the measured frequencies, so each run gets its cycles and 50 steps a cycle or a few more.
process=${SIGNOFF_PROCESS:-$corner}
case $process in
  tt) slow=0.95; fast=1.0 ;;
  ss) slow=0.8; fast=0.95 ;;
  ff) slow=1.0; fast=1.1 ;;
  *) slow=0.7; fast=1.35 ;;
esac
# Code 1023 drifts up for tens of ns after start-up while the cascode bias settles, so its frequency is
# taken after top_settle_ns. One whole prescaler period, rise to rise or fall to fall, follows settle_ns.
settle_ns=6
top_settle_ns=14
running_ns=25
level() { if (( $1 )); then echo "$vdd"; else echo 0; fi; }
declare -A control band0_step
for code in 0 1023; do
  control[$code]=""
  for band in $(seq 0 15); do
    read -r tstep tstop < <(python3 -c "
f = (1.28 if $code == 0 else 1.715) / (1 + 0.09 * $band)
if $code == 0:
    stop = $settle_ns + 20 / ($slow * f)
else:
    stop = max($top_settle_ns + 18 / ($slow * f), $settle_ns + 26 / ($slow * f))
print(f'{1000 / (50 * $fast * f):.2f}p {stop:.2f}n')")
    (( band == 0 )) && band0_step[$code]=$tstep
    if (( code == 0 )); then traces="v(ring_out)"; else traces="v(ring_out) v(prescaled)"; fi
    control[$code]+="alter vband0 dc = $(level $((band & 1)))
alter vband1 dc = $(level $(((band >> 1) & 1)))
alter vband2 dc = $(level $(((band >> 2) & 1)))
alter vband3 dc = $(level $(((band >> 3) & 1)))
tran $tstep $tstop 0 $tstep
wrdata osc_band${band}_code${code}.txt $traces
destroy all
"
  done
done

# signoff's header already holds the kit cells
cell_library=".include $cells"
grep -qF "$cells" "$header" && cell_library=""

cat > osc_circuit.spice <<END
.include $header
.include $netlist
$cell_library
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

.ic v(xdco.n1)=0 v(xdco.n2)={vdd*0.7} v(xdco.n3)=0
END

# The loads on out move the ring's frequency by a few ppm, behind the level restorer, and cost half of
# each run, so only the code 1023 runs, where the prescaler is counted, carry them.
cat > osc_loads.spice <<END
xbuffer ring_out clock_out vdd vss clk_buffer
c_tree clock_out vss 0.5p
xprescaler ring_out prescaled vdd vss mon_prescaler
xdivider ring_out vss vss divider_out divider_modout vdd vss div23
END

# held-ring operating points, which seed every run of their code
# A plain op ignores the ring's .ic and lands at its midpoint, and nodesets from it cost each run thousands
# of gmin steps. The band only switches the bank, so band 0's solution serves all 16 bands.
declare -A loads saves
loads[0]=""
loads[1023]=".include osc_loads.spice"
saves[0]="v(ring_out)"
saves[1023]="v(ring_out) v(prescaled)"
for code in 0 1023; do
  cat > osc_op_code$code.spice <<END
oscillator bench operating point, code $code
.include osc_circuit.spice
${loads[$code]}
.options method=trap klu
.control
set num_threads=1
save v(ring_out)
alter vcode dc = $(level $((code == 1023)))
tran 1p 2p
quit 0
.endc
.end
END
  ngspice -b osc_op_code$code.spice > osc_op_code$code.log 2>&1 \
    || { echo "osc: operating point failed, see $run/osc_op_code$code.log" >&2; exit 1; }
  if grep -qiE '^(error|fatal)|timestep too small|singular matrix' osc_op_code$code.log; then
    echo "osc: no operating point, see $run/osc_op_code$code.log" >&2
    exit 1
  fi
  python3 "$root/benches/osc/osc_figures.py" "$run" --nodesets osc_op_code$code.log --codes $code

  # The held ring leaves iring about 0.15 V low at code 1023. Charging it at the start kicks vbc through the
  # DAC's cascodes, and the frequency then creeps up for over 100 ns, so each run starts from iring's
  # running level, taken from band 0.
  running=""
  if (( code == 1023 )); then
    cat > osc_running.spice <<END
oscillator bench, running level of iring
.include osc_circuit.spice
${loads[$code]}
.include osc_held_code$code.spice
.options method=trap klu
.control
set num_threads=1
save v(xdco.iring)
alter vcode dc = $vdd
tran ${band0_step[$code]} ${running_ns}n 0 ${band0_step[$code]}
meas tran iring_running avg v(xdco.iring) from=$((running_ns - 10))n to=${running_ns}n
quit 0
.endc
.end
END
    ngspice -b osc_running.spice > osc_running.log 2>&1 \
      || { echo "osc: running level failed, see $run/osc_running.log" >&2; exit 1; }
    level_running=$(sed -n 's/^iring_running *= *\([-+0-9.eE]*\) .*/\1/p' osc_running.log)
    [[ -n $level_running ]] || { echo "osc: no running level of iring in $run/osc_running.log" >&2; exit 1; }
    running=".ic v(xdco.iring)=$level_running"
  fi

  cat > osc_code$code.spice <<END
oscillator bench, code $code
.include osc_circuit.spice
${loads[$code]}
.include osc_held_code$code.spice
$running
.options method=trap klu
.control
set num_threads=1
save ${saves[$code]}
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

python3 "$root/benches/osc/osc_figures.py" --vdd "$vdd" --settle "${settle_ns}e-9" --top-settle "${top_settle_ns}e-9" "$run"

times > osc_times.txt
python3 "$root/benches/cpu_minutes.py" shell osc_times.txt
