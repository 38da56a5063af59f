#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)

fail() {
  echo "run_flow: $*" >&2
  exit 1
}

out=${1:-${SIGNOFF_DIR:-}}
[ -n "$out" ] || fail "give a run folder, or set SIGNOFF_DIR"
out=$(realpath -m "$out")
case "$out/" in
  "$root"/build/*) ;;
  "$root"/* | /opt/*) fail "$out is in the repository or in /opt" ;;
esac

[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME names no ORFS flow"
platform=$FLOW_HOME/platforms/ihp-sg13g2
[ -d "$platform" ] || fail "no ihp-sg13g2 platform in $FLOW_HOME"
for tool in make yosys openroad sta klayout python3; do
  command -v $tool > /dev/null || fail "$tool not found"
done

work=$out/orfs
results=$work/results/ihp-sg13g2/sar_ctrl/base
logs=$work/logs/ihp-sg13g2/sar_ctrl/base
reports=$work/reports/ihp-sg13g2/sar_ctrl/base
rm -rf "$work"
mkdir -p "$work"

# abc hangs where TMPDIR is long; the flow's Python helpers must leave no caches in FLOW_HOME
export TMPDIR=/tmp PYTHONDONTWRITEBYTECODE=1

start=$SECONDS
make -C "$FLOW_HOME" FLOW_HOME="$FLOW_HOME" WORK_HOME="$work" DESIGN_CONFIG="$root/flow/config.mk" \
  PROJECT_ROOT="$root" NUM_CORES=2 finish > "$out/flow.log" 2>&1 \
  || { tail -n 30 "$out/flow.log" >&2; fail "the stock flow stopped (see $out/flow.log)"; }
echo "run_flow: flow took $(( SECONDS - start )) s" >&2

for file in 6_final.odb 6_final.v 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || fail "the flow wrote no $file"
done

# violations of the final route, from its log and its report, which must agree
[ -f "$reports/5_route_drc.rpt" ] || fail "no detailed-routing report"
counts=$(sed -n 's/^.*\[INFO DRT-0199\] *Number of violations = \([0-9][0-9]*\)\.*$/\1/p' "$logs/5_2_route.log")
[ -n "$counts" ] || fail "no violation count in $logs/5_2_route.log"
violations=$(tail -n 1 <<< "$counts")
listed=$(grep -c "^violation type:" "$reports/5_route_drc.rpt" || true)
[ "$listed" = "$violations" ] || fail "the route log counts $violations violations, its report lists $listed"

# each library corner alone
export SAR_CTRL_NETLIST=$results/6_final.v SAR_CTRL_SPEF=$results/6_final.spef SAR_CTRL_SDC=$root/flow/sar_ctrl.sdc
number='-?[0-9]+\.[0-9]+'
for corner in slow fast; do
  case $corner in
    slow) export SAR_CTRL_LIBERTY=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) export SAR_CTRL_LIBERTY=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  log=$out/sta_$corner.log
  sta -no_init -no_splash -exit "$root/flow/sta_corner.tcl" > "$log" 2>&1 || fail "OpenSTA stopped at $corner (see $log)"
  ! grep -qE "^(Error|\[ERROR)" "$log" || fail "OpenSTA reported an error at $corner (see $log)"
  grep -qE "^unannotated_drivers = 0$" "$log" || fail "nets without parasitics at $corner (see $log)"
  grep -qE "^Found 0 partially unannotated drivers\.$" "$log" || fail "nets with partial parasitics at $corner (see $log)"
  setup=$(sed -nE "s/^setup_slack_ns = ($number)$/\1/p" "$log")
  hold=$(sed -nE "s/^hold_slack_ns = ($number)$/\1/p" "$log")
  [ -n "$setup" ] && [ -n "$hold" ] || fail "no setup or hold slack at $corner (see $log)"
  # an unconstrained design reports an infinite slack
  worst=$(awk -v setup="$setup" -v hold="$hold" \
    'BEGIN { w = setup < hold ? setup : hold; if (setup > 1e3 || hold > 1e3) exit 1; printf "%.4f", w }') \
    || fail "slack without a constrained path at $corner (see $log)"
  printf -v "slack_$corner" %s "$worst"
done

echo "route_violations = $violations"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"
