#!/bin/bash
# setup timing of the reference-domain logic: yosys to sky130hd cells, then OpenSTA at the slow corner
# usage: logic_timing.sh FOLDER TOP SOURCE...
set -u -o pipefail

die() {
  echo "logic_timing: $*" >&2
  exit 1
}

[ $# -ge 3 ] || die "usage: logic_timing.sh FOLDER TOP SOURCE..."
folder=$1
top=$2
shift 2
period_ns=${LOGIC_PERIOD_NS:-20}
liberty=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib

platform=${FLOW_HOME:-}/platforms/sky130hd
abc_script=${FLOW_HOME:-}/scripts/abc_speed.script
[ -f "$liberty" ] || die "slow library not found: $liberty"
[ -f "$abc_script" ] || die "no ABC speed script under FLOW_HOME"
command -v yosys >/dev/null || die "yosys not found"
command -v sta >/dev/null || die "sta not found"
for source in "$@"; do
  [ -f "$source" ] || die "no source $source"
done
mkdir -p "$folder"

# the platform's ABC driver and load, and its cells kept out of the design
printf "set_driving_cell sky130_fd_sc_hd__buf_1\nset_load 5\n" > "$folder/abc.constr"
dont_use=("sky130_fd_sc_hd__lpflow_*" "sky130_fd_sc_hd__probe*")

# Booth multipliers and Sklansky adders, then the flow's own ABC speed script to the slow
# library, which buffers and sizes as it maps. The generic mapping of synth's fine stage is
# skipped, and Kogge-Stone or Han-Carlson adders kept ABC busy for more than ten minutes.
TMPDIR=/tmp yosys -q -l "$folder/synth.log" -p "
  read_slang --top $top $*
  hierarchy -check -top $top
  synth -top $top -flatten -booth -run :fine
  memory_map
  opt -full
  techmap -map +/techmap.v -map +/choices/sklansky.v
  opt -fast
  dfflibmap -liberty $liberty
  abc -script $abc_script -constr $folder/abc.constr -liberty $liberty ${dont_use[*]/#/-dont_use } -D $((period_ns * 1000))
  opt_clean -purge
  write_verilog -noattr $folder/netlist.v" > /dev/null 2>&1 \
  || { tail -20 "$folder/synth.log" >&2; die "synthesis failed"; }

# every register acts on the falling edge, so the clock falls at 0 and at each period. Only
# the clock's own path group is judged: the reset net has no buffer tree before placement, so
# its recovery checks belong to the placed flow. The start and end are named by the nets
# their flops drive.
cat > "$folder/sta.tcl" <<EOF
read_liberty $liberty
read_verilog $folder/netlist.v
link_design $top
create_clock -name ref_clk -period $period_ns -waveform {$(echo "$period_ns / 2" | bc -l) $period_ns} [get_ports ref_clk]
set_timing_derate -late 1.05
report_checks -path_delay max -path_group ref_clk -format full -digits 3
set path [lindex [find_timing_paths -path_delay max -group_path_count 1 -path_group ref_clk] 0]
if {\$path eq ""} { puts "no constrained path"; exit 1 }
proc driven_net {pin} {
  set cell [get_cells -of_objects \$pin]
  foreach output [get_pins -of_objects \$cell -filter "direction == output"] {
    set net [get_nets -quiet -of_objects \$output]
    if {\$net ne ""} { return [get_full_name \$net] }
  }
  return [get_full_name \$pin]
}
puts [format "setup_slack_ns = %.3f" [get_property \$path slack]]
puts "critical_start = [driven_net [get_property \$path startpoint]]"
puts "critical_end = [driven_net [get_property \$path endpoint]]"
exit
EOF
sta -no_splash -exit "$folder/sta.tcl" > "$folder/sta.log" 2>&1 || { tail -20 "$folder/sta.log" >&2; die "sta failed"; }

slack=$(sed -n 's/^setup_slack_ns = \(-\?[0-9][0-9]*\.[0-9]*\)$/\1/p' "$folder/sta.log")
[ -n "$slack" ] || { tail -20 "$folder/sta.log" >&2; die "sta gave no slack"; }
grep -E "^(setup_slack_ns|critical_start|critical_end) = " "$folder/sta.log"

# the same netlist buffered and sized by OpenROAD's repair, still unplaced, with the
# platform's wire RC, its cells kept out and a fanout limit of 16
[ -f "$platform/setRC.tcl" ] || die "no sky130hd platform under FLOW_HOME"
command -v openroad >/dev/null || die "openroad not found"
sed -e '/^report_checks/d' -e '/^exit$/d' "$folder/sta.tcl" | sed '/^read_liberty/i read_lef '"$platform"'/lef/sky130_fd_sc_hd.tlef\nread_lef '"$platform"'/lef/sky130_fd_sc_hd_merged.lef' \
  | sed 's/^puts \[format "setup_slack_ns/puts [format "repaired_setup_slack_ns/; s/^puts "critical_start/puts "repaired_critical_start/; s/^puts "critical_end/puts "repaired_critical_end/' \
  | sed '/^set path/i source '"$platform"'/setRC.tcl\nset_dont_use {'"${dont_use[*]}"'}\nset_max_fanout 16 [current_design]\nrepair_design\nrepair_timing -setup' > "$folder/repair.tcl"
echo "report_checks -path_delay max -path_group ref_clk -format full -digits 3" >> "$folder/repair.tcl"
echo "exit" >> "$folder/repair.tcl"
openroad -no_splash -exit "$folder/repair.tcl" > "$folder/repair.log" 2>&1 || { tail -20 "$folder/repair.log" >&2; die "openroad failed"; }
grep -qE "^repaired_setup_slack_ns = -?[0-9]" "$folder/repair.log" || { tail -20 "$folder/repair.log" >&2; die "repair gave no slack"; }
grep -E "^repaired_(setup_slack_ns|critical_start|critical_end) = " "$folder/repair.log"
