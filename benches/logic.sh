#!/usr/bin/env bash
# Icarus testbench of the controller

set -euo pipefail

cd "$(dirname "$0")/.."

bench=${1:?usage: benches/logic.sh tb_sar_ctrl|tb_reset|tb_upset}
case $bench in
  tb_sar_ctrl) figure=failures ;;
  tb_reset) figure=unknown_outputs ;;
  tb_upset) figure=stuck_states ;;
  *) echo "logic: unknown testbench $bench" >&2; exit 2 ;;
esac

work=${SIGNOFF_DIR:-build/logic}
models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$work"

# Build with the kit's clock gate model
# Icarus declines the specify blocks of the kit's models, so its messages
# about the kit's file stay in the build log and the rest are printed.
echo "logic: building $bench"
if ! iverilog -g2012 -Wall -o "$work/$bench.vvp" -l "$models/sg13g2_udp.v" \
    -l "$models/sg13g2_stdcell.v" rtl/sar_ctrl.sv "tests/logic/$bench.sv" \
    > "$work/$bench.build.log" 2>&1; then
  cat "$work/$bench.build.log"
  echo "logic: $bench did not build" >&2
  exit 1
fi
grep -v "^$models/" "$work/$bench.build.log" || true

# Run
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
