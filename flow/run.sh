#!/usr/bin/env bash
# sar_ctrl flow and timing

set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
work=${FLOW_WORK:-${SIGNOFF_DIR:-$root/build}/flow}
results=$work/results/ihp-sg13g2/sar_ctrl/base
logs=$work/logs/ihp-sg13g2/sar_ctrl/base
stdcell_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export TMPDIR=/tmp
export NUM_CORES=2

# Start from an empty build folder
rm -rf "$work"
mkdir -p "$work"

# Run the stock flow
echo "flow: synthesis to final in $work"
start=$(date +%s)
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "flow: failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s"

for file in 6_final.odb 6_final.v 6_final.spef; do
  if [[ ! -s $results/$file ]]; then
    echo "flow: $results/$file is missing" >&2
    exit 1
  fi
done

# Count detailed-route violations
# The count is taken from the router's own last summary line, and a log
# without one fails the bench rather than reading as zero.
route_log=$logs/5_2_route.log
violations=$(sed -nE 's/.*Number of violations = ([0-9]+).*/\1/p' "$route_log" 2>/dev/null | tail -n 1)
if [[ -z $violations ]]; then
  echo "flow: no violation count in $route_log" >&2
  exit 1
fi
echo "route_violations = $violations"

# Time each corner on its own
negative=()
for corner in slow fast; do
  case $corner in
    slow) liberty=$stdcell_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$stdcell_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  report=$work/sta_$corner.log
  if ! STA_CORNER=$corner STA_LIBERTY=$liberty STA_RESULTS=$results \
      STA_SDC=$root/flow/constraint.sdc \
      sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$report" 2>&1; then
    tail -n 20 "$report"
    echo "flow: OpenSTA failed at the $corner corner" >&2
    exit 1
  fi
  if grep -qE '^Error' "$report"; then
    tail -n 20 "$report"
    echo "flow: OpenSTA reported an error at the $corner corner" >&2
    exit 1
  fi

  # Fail on a missing or negative slack
  # Setup and hold cover every register, the gated ones included, and the
  # gate figures are the enable checks of the clock gates alone.
  grep -E "^clock_gates_${corner} = [0-9]+$" "$report" || {
    echo "flow: no clock gate count in $report" >&2
    exit 1
  }
  for check in gate_setup gate_hold setup hold slack; do
    value=$(sed -nE "s/^${check}_${corner}_ns = (-?[0-9.]+)$/\1/p" "$report")
    if [[ -z $value ]]; then
      tail -n 20 "$report"
      echo "flow: no ${check}_${corner}_ns in $report" >&2
      exit 1
    fi
    echo "${check}_${corner}_ns = $value"
    if [[ $value == -* ]]; then
      negative+=("${check}_${corner}_ns")
    fi
  done
done

if ((${#negative[@]})); then
  echo "flow: negative slack in ${negative[*]}" >&2
  exit 1
fi
