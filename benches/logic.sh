#!/usr/bin/env bash
# Icarus testbench of the controller

set -euo pipefail

cd "$(dirname "$0")/.."

bench=${1:?usage: benches/logic.sh tb_sar_ctrl|tb_reset}
case $bench in
  tb_sar_ctrl) figure=failures ;;
  tb_reset) figure=unknown_outputs ;;
  *) echo "logic: unknown testbench $bench" >&2; exit 2 ;;
esac

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

# Build and run
echo "logic: building $bench"
iverilog -g2012 -Wall -o "$work/$bench.vvp" rtl/sar_ctrl.sv "tests/logic/$bench.sv"
echo "logic: running $bench"
vvp -n "$work/$bench.vvp" | tee "$work/$bench.log"

# Fail unless the testbench finished and printed its figure
if ! grep -q '\$finish called' "$work/$bench.log"; then
  echo "logic: $bench did not finish" >&2
  exit 1
fi
if ! grep -qE "^$figure = [0-9]+$" "$work/$bench.log"; then
  echo "logic: $bench printed no $figure" >&2
  exit 1
fi
