#!/bin/bash
# self-checking logic bench around the real-number model, and the Icarus reset test
set -u -o pipefail
cd "$(dirname "$0")/../.."

work=${SIGNOFF_DIR:-build/model/logic}
mkdir -p "$work"
cases=${LOGIC_CASES:-"stored_1200 spread_800 tdc_45ps integer_24 integer_24_low calibration_fails
  calibration_outside_bands search_1200 search_800 search_1200_tdc_45ps search_1200_tdc_20ps
  kdco_counts_low kdco_counts_high duty_45_tdc_45ps duty_55_tdc_45ps reference_stop_1200 reference_stop_800
  spread_800_ff spread_800_ff_late_target $(printf 'acquisition_%d ' $(seq 0 15))
  $(printf 'loop_start_1200_%d ' $(seq 0 7)) $(printf 'loop_start_800_%d ' $(seq 0 7))"}

die() {
  echo "logic.sh: $*" >&2
  exit 1
}

command -v iverilog >/dev/null || die "iverilog not found"
command -v vvp >/dev/null || die "vvp not found"

# Icarus runs the model because it keeps real delays at 1 fs and four-state
# values, so an unknown from the logic reaches the checks instead of a zero
iverilog -g2012 -o "$work/logic_bench.vvp" -s logic_bench model/*.sv rtl/*.sv benches/logic/logic_bench.sv \
  benches/logic/logic_load_check.sv \
  > "$work/build_bench.log" 2>&1 || { cat "$work/build_bench.log" >&2; die "bench does not build"; }
iverilog -g2012 -o "$work/logic_reset.vvp" -s logic_reset rtl/*.sv benches/logic/logic_reset.sv \
  > "$work/build_reset.log" 2>&1 || { cat "$work/build_reset.log" >&2; die "reset test does not build"; }

# one simulation a case, and a case that does not finish is an error
failures=0
for name in $cases; do
  log="$work/$name.log"
  # the over-range timer as it ends windows at ff
  case $name in
    *_ff | *_ff_*) model_args="+tdc_over_ns=4.0" ;;
    *) model_args="" ;;
  esac
  vvp -n "$work/logic_bench.vvp" +case="$name" +trace="$work/$name.trace" $model_args > "$log" 2>&1 \
    || { cat "$log" >&2; die "case $name did not run"; }
  result=$(grep -E "^case $name: (pass|FAIL)" "$log") || { cat "$log" >&2; die "case $name gave no result"; }
  grep -E "^  " "$log" | sed "s/^  /$name: /"
  echo "$result"
  case $result in
    *": pass") ;;
    *) failures=$((failures + 1)) ;;
  esac
done

# reset test
vvp -n "$work/logic_reset.vvp" > "$work/reset.log" 2>&1 || { cat "$work/reset.log" >&2; die "reset test did not run"; }
unknowns=$(sed -n 's/^reset_unknowns = \([0-9][0-9]*\)$/\1/p' "$work/reset.log")
late_starts=$(sed -n 's/^reset_start_failures = \([0-9][0-9]*\)$/\1/p' "$work/reset.log")
[ -n "$unknowns" ] && [ -n "$late_starts" ] || { cat "$work/reset.log" >&2; die "reset test gave no count"; }
grep -E "^  " "$work/reset.log"
echo "reset_start_failures = $late_starts"
failures=$((failures + late_starts))

# user and system time of this shell and every simulation it waited for
times > "$work/logic_times.txt"
python3 benches/cpu_minutes.py shell "$work/logic_times.txt" || die "no CPU time"

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
