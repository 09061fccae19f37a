#!/bin/bash
# divider bench: every modulus change, words from a kit flop on the falling reference edge
# the input runs at 1.35 GHz, 27 reference periods and a little above the 1.32 GHz the divider must reach,
# so that each word change keeps one phase to the input edges
set -euo pipefail

root=$(pwd)
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
cells=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
input_hz=${DIV_INPUT_HZ:-1.35e9}
sequence=${DIV_SEQUENCE:-full}

for file in "$header" "$netlist" "$cells" "$root/circuits/divider.spice" "$root/benches/div/div_bench.py"; do
  [[ -r $file ]] || { echo "div: cannot read $file" >&2; exit 1; }
done
for leaf in div23 div_retime; do
  grep -qi "^\.subckt  *$leaf " "$netlist" || { echo "div: $leaf is not in $netlist" >&2; exit 1; }
done
command -v ngspice >/dev/null || { echo "div: ngspice not found" >&2; exit 1; }

vdd=${SIGNOFF_VDD:-$(sed -n 's/^\.param vdd=//p' "$header" | tail -1)}
[[ -n $vdd ]] || { echo "div: no supply voltage in SIGNOFF_VDD or $header" >&2; exit 1; }

mkdir -p "$run"
cd "$run"
rm -f div_wave.txt div.log div.spice div_times.txt
sources=$(python3 "$root/benches/div/div_bench.py" deck --vdd "$vdd" --sequence "$sequence")
stop=$(python3 "$root/benches/div/div_bench.py" stop --sequence "$sequence")
delay=$(python3 "$root/benches/div/div_bench.py" delay --input-hz "$input_hz")
# 20 steps an input period, because the bench counts edges and does not time them
step=$(python3 -c "print(f'{1 / (20 * $input_hz):.3e}')")

cat > div.spice <<END
* divider bench
.include $header
.include $netlist
.include $root/circuits/divider.spice
.include $cells
.param input_hz=$input_hz

vdd vdd 0 {vdd}
vss vss 0 0

* oscillator stand-in, a pulse through a kit inverter chain
vclock clock_source vss pulse(0 {vdd} $delay 60p 60p {0.5/input_hz-60e-12} {1/input_hz})
rclock clock_source clock_gate 100
xclock1 clock_gate vss vss vdd vdd clock_mid sky130_fd_sc_hd__inv_2
xclock2 clock_mid vss vss vdd vdd osc sky130_fd_sc_hd__inv_4

* 50 MHz reference through 50 ohm, words taken on its falling edge
vref ref_source vss pulse(0 {vdd} 0 0.5n 0.5n 9.5n 20n)
rref ref_source ref_in 50
xref ref_in vss vss vdd vdd word_clock sky130_fd_sc_hd__inv_1
$sources
$(for k in 0 1 2 3 4; do
  echo "rword$k word${k}_source word${k}_d 1k"
  echo "xword$k word_clock word${k}_d vss vss vdd vdd word${k}_q sky130_fd_sc_hd__dfxtp_1"
  echo "xdrive$k word${k}_q vss vss vdd vdd p_in$k sky130_fd_sc_hd__buf_2"
done)

* the divider has its own supply source so that its power can be read
vdivider divider_vdd 0 {vdd}
xdivider osc p_in0 p_in1 p_in2 p_in3 p_in4 div divider_vdd vss divider
* tdc start flop as the div load
xtdc_load div vss vss vss vdd vdd tdc_q sky130_fd_sc_hd__dfxtp_1

.options method=trap klu

* the run starts from power-up (uic), and the warm-up words clear that state
* A DC search fails every stepping method on this deck, and its transient fallback took about 100 s of CPU.
.control
set num_threads=1
save v(osc) v(div) v(p_in0) v(p_in1) v(p_in2) v(p_in3) v(p_in4) i(vdivider)
tran $step $stop 0 $step uic
wrdata div_wave.txt v(osc) v(div) v(p_in0) v(p_in1) v(p_in2) v(p_in3) v(p_in4)
meas tran divider_current avg i(vdivider) from=45n to=$stop
let divider_power_mw = -1000 * $vdd * divider_current
print divider_power_mw
quit 0
.endc
.end
END

ngspice -b div.spice > div.log 2>&1 || { echo "div: ngspice failed, see $run/div.log" >&2; exit 1; }
if grep -qiE '^(error|fatal)|timestep too small|singular matrix' div.log; then
  echo "div: ngspice reported an error, see $run/div.log" >&2
  exit 1
fi
[[ -s div_wave.txt ]] || { echo "div: no waveform written, see $run/div.log" >&2; exit 1; }

power=$(sed -n 's/^divider_power_mw *= *//p' div.log | tail -1)
[[ -n $power ]] || { echo "div: no divider power in $run/div.log" >&2; exit 1; }
echo "div: divider supply $power mW at $input_hz Hz"

python3 "$root/benches/div/div_bench.py" count --vdd "$vdd" --sequence "$sequence" div_wave.txt

times > div_times.txt
python3 "$root/benches/cpu_minutes.py" shell div_times.txt
