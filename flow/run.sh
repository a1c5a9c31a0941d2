#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/cal_ctrl/base
reports=$work/reports/sky130hd/cal_ctrl/base
libraries=${PDK_ROOT:?}/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane
cores=2

fail() {
  echo "flow: $*" >&2
  exit 1
}

# TOOLS
[ -f "${FLOW_HOME:?}/Makefile" ] || fail "no stock flow in FLOW_HOME ($FLOW_HOME)"
for tool in make yosys openroad klayout; do
  command -v $tool > /dev/null || fail "$tool not found"
done

# FLOW
# Every output goes below build/flow; a rerun starts from scratch.
rm -rf "$work"
mkdir -p "$work"
flow_make() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root" WORK_HOME="$work" \
    NUM_CORES=$cores "$@"
}
flow_make > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; fail "the flow failed (build/flow/flow.log)"; }
flow_make drc > "$work/drc.log" 2>&1 || { tail -30 "$work/drc.log" >&2; fail "KLayout DRC failed (build/flow/drc.log)"; }
for file in "$results/6_final.odb" "$results/6_final.gds" "$reports/5_route_drc.rpt" "$reports/6_drc_count.rpt"; do
  [ -f "$file" ] || fail "missing ${file#$root/}"
done

# ROUTING, DRC AND ANTENNAS
route_drc=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
last_route=$(grep "Number of violations" "$work/logs/sky130hd/cal_ctrl/base/5_2_route.log" | tail -1)
[[ $last_route =~ "Number of violations = "([0-9]+)\.$ ]] || fail "no violation count in the route log"
[ "${BASH_REMATCH[1]}" -eq "$route_drc" ] || fail "route log and report disagree: $last_route, $route_drc"
klayout_drc=$(cat "$reports/6_drc_count.rpt")
[[ $klayout_drc =~ ^[0-9]+$ ]] || fail "unreadable KLayout DRC count: $klayout_drc"
ODB="$results/6_final.odb" openroad -no_init -no_splash -exit "$root/flow/antennas.tcl" > "$work/antennas.log" 2>&1 \
  || fail "the antenna check failed (build/flow/antennas.log)"
antennas=$(sed -n 's/^antenna_nets = \([0-9]*\)$/\1/p' "$work/antennas.log")
[ -n "$antennas" ] || fail "no antenna count (build/flow/antennas.log)"

# CORNERS
# Slow: ss at 1.60 V, the nearest view below the 1.62 V of the range, and -40 C, since at that
# supply the cells are slower cold than hot. Fast: ff at 1.95 V, the highest view in the range,
# and -40 C. Each corner has its own extraction rules (maximum and minimum RC).
time_corner() {
  CORNER=$1 LIBERTY=$libraries/sky130_fd_sc_hd__$2.lib RCX_RULES=$rules/rules.openrcx.sky130A.$3.calibre \
    ODB=$results/6_final.odb SDC=$root/flow/constraints.sdc OUT=$work/timing \
    openroad -no_init -no_splash -threads $cores -exit "$root/flow/sta.tcl" > "$work/timing_$1.log" 2>&1 \
    || { tail -20 "$work/timing_$1.log" >&2; fail "timing at the $1 corner failed"; }
  [ -f "$work/timing/$1.figures" ] || fail "no figures from the $1 corner"
}
time_corner slow ss_n40C_1v60 max
time_corner fast ff_n40C_1v95 min

figure() {
  local value
  value=$(sed -n "s/^$2 \([-0-9.]*\)$/\1/p" "$work/timing/$1.figures")
  [ -n "$value" ] || fail "no $2 at the $1 corner"
  echo "$value"
}
setup_slow=$(figure slow setup_slack_ns)
setup_fast=$(figure fast setup_slack_ns)
hold_slow=$(figure slow hold_slack_ns)
hold_fast=$(figure fast hold_slack_ns)
issues_slow=$(figure slow setup_issues)
issues_fast=$(figure fast setup_issues)
electrical_slow=$(figure slow electrical)
electrical_fast=$(figure fast electrical)
setup_issues=$((issues_slow + issues_fast))
electrical=$((electrical_slow + electrical_fast))

# FIGURES
echo "setup slack: slow $setup_slow ns, fast $setup_fast ns; hold slack: slow $hold_slow ns, fast $hold_fast ns"
echo "violations: routing $route_drc, KLayout DRC $klayout_drc, antenna $antennas, check_setup $setup_issues," \
  "slew, capacitance and fanout $electrical"
echo "reports: build/flow/timing/slow.rpt, build/flow/timing/fast.rpt"
awk -v slow="$setup_slow" -v fast="$setup_fast" 'BEGIN { printf "setup_slack_ns = %.3f\n", slow < fast ? slow : fast }'
awk -v slow="$hold_slow" -v fast="$hold_fast" 'BEGIN { printf "hold_slack_ns = %.3f\n", slow < fast ? slow : fast }'
echo "violations = $((route_drc + klayout_drc + antennas + setup_issues + electrical))"
