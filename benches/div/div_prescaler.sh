#!/bin/bash
# monitor prescaler alone at one input frequency, loaded by the logic's input buffer
set -euo pipefail

root=$(pwd)
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
cells=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
input_hz=${PRESCALER_INPUT_HZ:?PRESCALER_INPUT_HZ is not set}
cycles=20

for file in "$header" "$netlist" "$cells" "$root/benches/div/div_bench.py"; do
  [[ -r $file ]] || { echo "prescaler: cannot read $file" >&2; exit 1; }
done
grep -qi '^\.subckt  *mon_prescaler ' "$netlist" || { echo "prescaler: mon_prescaler is not in $netlist" >&2; exit 1; }
command -v ngspice >/dev/null || { echo "prescaler: ngspice not found" >&2; exit 1; }

vdd=${SIGNOFF_VDD:-$(sed -n 's/^\.param vdd=//p' "$header" | tail -1)}
[[ -n $vdd ]] || { echo "prescaler: no supply voltage in SIGNOFF_VDD or $header" >&2; exit 1; }
stop=$(python3 -c "print(f'{5e-9 + ($cycles + 2) * 16 / $input_hz:.4e}')")
step=$(python3 -c "print(f'{1 / (50 * $input_hz):.3e}')")

mkdir -p "$run"
cd "$run"
rm -f prescaler_wave.txt prescaler.log prescaler.spice

cat > prescaler.spice <<END
* prescaler bench
.include $header
.include $netlist
.include $cells
.param input_hz=$input_hz

vdd vdd 0 {vdd}
vss vss 0 0

* oscillator stand-in, a pulse through a kit inverter chain
vclock clock_source vss pulse(0 {vdd} 0.2n 40p 40p {0.5/input_hz-40e-12} {1/input_hz})
rclock clock_source clock_gate 100
xclock1 clock_gate vss vss vdd vdd clock_mid sky130_fd_sc_hd__inv_2
xclock2 clock_mid vss vss vdd vdd osc sky130_fd_sc_hd__inv_4

vprescaler prescaler_vdd 0 {vdd}
xprescaler osc mon_clk prescaler_vdd vss mon_prescaler
* monitor counter input
xload mon_clk vss vss vdd vdd mon_load sky130_fd_sc_hd__buf_2

.control
set num_threads=1
option method=trap klu
tran $step $stop 0 $step
wrdata prescaler_wave.txt v(osc) v(mon_clk)
meas tran prescaler_current avg i(vprescaler) from=5n to=$stop
let prescaler_power_mw = -1000 * $vdd * prescaler_current
print prescaler_power_mw
quit 0
.endc
.end
END

ngspice -b prescaler.spice > prescaler.log 2>&1 || { echo "prescaler: ngspice failed, see $run/prescaler.log" >&2; exit 1; }
if grep -qiE '^(error|fatal)|timestep too small|singular matrix' prescaler.log; then
  echo "prescaler: ngspice reported an error, see $run/prescaler.log" >&2
  exit 1
fi
[[ -s prescaler_wave.txt ]] || { echo "prescaler: no waveform written, see $run/prescaler.log" >&2; exit 1; }

power=$(sed -n 's/^prescaler_power_mw *= *//p' prescaler.log | tail -1)
[[ -n $power ]] || { echo "prescaler: no supply power in $run/prescaler.log" >&2; exit 1; }
echo "prescaler: supply $power mW at $input_hz Hz"

python3 "$root/benches/div/div_bench.py" prescaler --vdd "$vdd" --cycles "$cycles" prescaler_wave.txt
