#!/usr/bin/env bash
# Controller power from OpenSTA

set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
stdcell=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
work=${SIGNOFF_DIR:-$root/build/power}
results=$work/flow/results/ihp-sg13g2/sar_ctrl/base
mkdir -p "$work"

# Route the controller in this folder
# The flow runs again here rather than reading another bench's results, so
# the figure always belongs to the present RTL and constraints.
echo "ctrl_power: routing the controller in $work/flow"
if ! FLOW_WORK=$work/flow bash flow/run.sh > "$work/flow_run.log" 2>&1; then
  tail -n 20 "$work/flow_run.log"
  echo "ctrl_power: the flow failed" >&2
  exit 1
fi
grep -E '^(flow: finished|route_violations|slack_)' "$work/flow_run.log"
for file in 6_final.v 6_final.spef; do
  if [[ ! -s $results/$file ]]; then
    echo "ctrl_power: $results/$file is missing" >&2
    exit 1
  fi
done

# Simulate the routed netlist to get its activity
# The kit's cell models carry specify blocks that Icarus declines, so its
# warnings are kept in the log and only the testbench result decides.
echo "ctrl_power: gate-level simulation of the routed netlist"
iverilog -g2012 -o "$work/gate.vvp" "$stdcell/verilog/sg13g2_udp.v" \
  "$stdcell/verilog/sg13g2_stdcell.v" "$results/6_final.v" tests/logic/tb_sar_ctrl.sv \
  > "$work/gate_build.log" 2>&1 || { tail -n 20 "$work/gate_build.log"; exit 1; }
vvp -n "$work/gate.vvp" +conversions=200 +vcd="$work/sar_ctrl.vcd" > "$work/gate.log"
tail -n 4 "$work/gate.log"
if ! grep -qE '^failures = 0$' "$work/gate.log"; then
  echo "ctrl_power: the gate-level testbench failed" >&2
  exit 1
fi

# Report power at the typical corner
echo "ctrl_power: OpenSTA at typ_1p20V_25C"
POWER_RESULTS=$results POWER_VCD=$work/sar_ctrl.vcd POWER_SDC=$root/flow/constraint.sdc \
  POWER_LIBERTY=$stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
  sta -no_init -no_splash -exit flow/power.tcl > "$work/power.log" 2>&1 \
  || { tail -n 20 "$work/power.log"; exit 1; }
sed -n '/^Group/,/^Total/p' "$work/power.log"
if ! grep -E '^ctrl_power_uw = [0-9.]+$' "$work/power.log"; then
  tail -n 20 "$work/power.log"
  echo "ctrl_power: no power figure" >&2
  exit 1
fi
