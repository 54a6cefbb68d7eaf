#!/usr/bin/env bash
# ==============================================================================================
# run.sh                 kazeli_seq through the stock flow, slack and violations
# ==============================================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
root="$PWD"

# Options
out="${SIGNOFF_DIR:-build/seq_flow}"
while [ $# -gt 0 ]; do
  case "$1" in
    --out) out="$2"; shift 2 ;;
    *)     echo "seq_flow: unknown option $1" >&2; exit 2 ;;
  esac
done
mkdir -p "$out"
out="$(cd "$out" && pwd)"

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "seq_flow: no flow in $FLOW_HOME" >&2; exit 1; }
for t in openroad yosys klayout make python3; do
  command -v "$t" >/dev/null || { echo "seq_flow: $t is missing" >&2; exit 1; }
done

# ==============================================================================================
# Flow
# ==============================================================================================
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" KAZELI_ROOT="$root" \
       WORK_HOME="$out" NUM_CORES=2 > "$out/flow.log" 2>&1; then
  tail -40 "$out/flow.log" >&2
  echo "seq_flow: the flow failed (log: $out/flow.log)" >&2
  exit 1
fi
echo "flow run time: $(( $(date +%s) - start )) s"

# ==============================================================================================
# Reports
# ==============================================================================================
logs="$out/logs/sky130hd/kazeli_seq/base"
reports="$out/reports/sky130hd/kazeli_seq/base"
results="$out/results/sky130hd/kazeli_seq/base"
for f in "$logs/6_report.json" "$logs/6_report.log" "$logs/5_2_route.json" \
         "$reports/5_route_drc.rpt" "$reports/6_finish.rpt" "$results/6_final.gds" \
         "$results/6_final.sdc"; do
  [ -f "$f" ] || { echo "seq_flow: $f is missing" >&2; exit 1; }
done

# A metric of the flow's JSON, which must be there
metric() {
  python3 - "$1" "$2" <<'EOF'
import json, sys
data = json.load(open(sys.argv[1]))
if sys.argv[2] not in data:
    sys.exit("seq_flow: %s has no %s" % (sys.argv[1], sys.argv[2]))
print(data[sys.argv[2]])
EOF
}

# both corners loaded, and the derate carried to the final constraints
for corner in slow fast; do
  grep -q "read_liberty -corner $corner " "$logs/6_report.log" \
    || { echo "seq_flow: the final report did not load the $corner corner" >&2; exit 1; }
done
grep -q "set_timing_derate -early 0.95" "$results/6_final.sdc" \
  && grep -q "set_timing_derate -late 1.05" "$results/6_final.sdc" \
  || { echo "seq_flow: the final constraints lost the 5% derate" >&2; exit 1; }

# slack: OpenSTA's worst over every corner loaded, after routing
setup=$(metric "$logs/6_report.json" finish__timing__setup__ws)
hold=$(metric "$logs/6_report.json" finish__timing__hold__ws)
max_corner=$(sed -n '/report_checks -path_delay max$/,/^====/p' "$reports/6_finish.rpt" | grep -m1 '^Corner:' || true)
min_corner=$(sed -n '/report_checks -path_delay min$/,/^====/p' "$reports/6_finish.rpt" | grep -m1 '^Corner:' || true)
[ -n "$max_corner" ] && [ -n "$min_corner" ] \
  || { echo "seq_flow: $reports/6_finish.rpt has no worst paths" >&2; exit 1; }
echo "worst setup path at ${max_corner#Corner: }, worst hold path at ${min_corner#Corner: }"

# violations: detailed routing's DRC markers, antenna nets and pins after detailed routing
drc=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
markers=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
[ "$drc" = "$markers" ] \
  || { echo "seq_flow: route DRC count $drc but $markers markers in 5_route_drc.rpt" >&2; exit 1; }
ant_nets=$(metric "$logs/5_2_route.json" detailedroute__antenna__violating__nets)
ant_pins=$(metric "$logs/5_2_route.json" detailedroute__antenna__violating__pins)
echo "after routing: $drc DRC violations, $ant_nets antenna nets, $ant_pins antenna pins"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((drc + ant_nets + ant_pins))"
