#!/bin/bash
# tdc bench: the whole TDC on a slowly ramped interval over 256 reference cycles
set -euo pipefail

root=$(pwd)
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}

for file in "$header" "$netlist" "$root/circuits/tdc.spice" "$root/benches/tdc/tdc_bench.py"; do
  [[ -r $file ]] || { echo "tdc: cannot read $file" >&2; exit 1; }
done
for leaf in ref_receiver tdc_window gro tdc_counter; do
  grep -qi "^\.subckt  *$leaf " "$netlist" || { echo "tdc: $leaf is not in $netlist" >&2; exit 1; }
done
command -v ngspice >/dev/null || { echo "tdc: ngspice not found" >&2; exit 1; }

python3 "$root/benches/tdc/tdc_bench.py" --header "$header" --netlist "$netlist" --run "$run/tdc" --stimulus ramp --figures

times > "$run/tdc_times.txt"
python3 "$root/benches/cpu_minutes.py" shell "$run/tdc_times.txt"
