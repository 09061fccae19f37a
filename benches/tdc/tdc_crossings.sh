#!/bin/bash
# tdc crossing bench: the short stimulus with a 45% duty reference at ss -40 C and ff 125 C, both at 1.71 V
set -euo pipefail

root=$(pwd)
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}

for file in "$netlist" "$root/benches/corner_header.sh" "$root/benches/tdc/tdc_bench.py"; do
  [[ -r $file ]] || { echo "tdc crossings: cannot read $file" >&2; exit 1; }
done
for leaf in ref_receiver tdc_window gro tdc_counter; do
  grep -qi "^\.subckt  *$leaf " "$netlist" || { echo "tdc crossings: $leaf is not in $netlist" >&2; exit 1; }
done
command -v ngspice >/dev/null || { echo "tdc crossings: ngspice not found" >&2; exit 1; }

figures=(hold_drift_mv count_changes_in_holds latest_window_end_ns read_margin_ns longest_window_ns)

# name, process, temperature, supply
for crossing in "ss_cold ss -40 1.71" "ff_hot ff 125 1.71"; do
  read -r name process temp vdd <<< "$crossing"
  mkdir -p "$run/$name"
  bash "$root/benches/corner_header.sh" "$process" \
    | sed "s/^\.temp .*/.temp $temp/; s/^\.param vdd=.*/.param vdd=$vdd/" > "$run/$name/header.spice"

  # the bench exits 1 on a design failure as well, which the rows judge; a run that printed no figures failed
  python3 "$root/benches/tdc/tdc_bench.py" --header "$run/$name/header.spice" --netlist "$netlist" \
    --run "$run/$name/bench" --stimulus short --duty 0.45 > "$run/$name/result.txt" 2> "$run/$name/error.txt" || true
  sed "s/^/$name: /" "$run/$name/result.txt" >&2

  # the largest of a figure printed once for each over-range window
  for figure in "${figures[@]}"; do
    value=$(awk -v key="$figure" '$1 == key && $2 == "=" {
        if ($3 !~ /^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/) { bad = 1; next }
        if (n == 0 || $3 + 0 > top) top = $3 + 0; n++ }
      END { if (n && !bad) print top }' "$run/$name/result.txt")
    [[ -n $value ]] || { echo "tdc crossings: $name printed no $figure" >&2; cat "$run/$name/error.txt" >&2; exit 1; }
    echo "${name}_$figure = $value"
  done
done

times > "$run/tdc_crossings_times.txt"
python3 "$root/benches/cpu_minutes.py" shell "$run/tdc_crossings_times.txt"
