#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
build=$root/build/logic
mkdir -p "$build"

benches=("$@")
[ ${#benches[@]} -eq 0 ] && benches=(tb_cal_ctrl tb_cal_ctrl_reset)

status=0
for bench in "${benches[@]}"; do
  iverilog -g2012 -Wall -o "$build/$bench.vvp" "$root/rtl/cal_ctrl.sv" "$root/tests/logic/$bench.sv"
  vvp -n "$build/$bench.vvp" | tee "$build/$bench.log" || status=1
done
exit $status
