#!/usr/bin/env bash
# Starts in the project's root and writes only under SIGNOFF_DIR and a temporary folder under /tmp
# that it removes on exit.
set -euo pipefail

fail() { echo "ctrl_flow: $*" >&2; exit 1; }

[ -n "${SIGNOFF_DIR:-}" ] || fail "SIGNOFF_DIR is not set"
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
mkdir -p "$SIGNOFF_DIR"
work=$(cd "$SIGNOFF_DIR" && pwd)
results=$work/results/ihp-sg13g2/ds_ctrl/base
reports=$work/reports/ihp-sg13g2/ds_ctrl/base
platform=$FLOW_HOME/platforms/ihp-sg13g2
# Yosys and KLayout keep state under HOME.
export HOME=$work/home
mkdir -p "$HOME"

# flow
# Synthesis runs Yosys, which keeps one ABC process and talks to it through pipes: it writes
# "source DIR/abc.script" and waits to read that line back from ABC's readline echo. Readline
# takes the line width from COLUMNS, else from the terminal named by TERM; with TERM unset or
# dumb it scrolls a line longer than 80 columns sideways ("<...cript") and Yosys waits for ever
# (docs/failures.md). So the flow runs with its own settings, whatever the caller's terminal:
# TERM=dumb, COLUMNS=4096, no inputrc, and ABC's temporary files in a short folder under /tmp.
# Synthesis is still a make step of its own under a time-out, killed with its whole process
# group (make, Yosys and ABC) and rerun once from an empty tree; a second time-out fails the
# bench. Every run starts from an empty tree, so nothing of an earlier run is read.
SYNTH_TIMEOUT_S=300   # seconds; synthesis takes about 5, so only a hang reaches this
flow_log=$work/flow.log
: >"$flow_log"
flow_tmp=$(mktemp -d /tmp/ds_ctrl.XXXXXX)
trap 'rm -rf "$flow_tmp"' EXIT
flow_env=(env TERM=dumb COLUMNS=4096 INPUTRC=/dev/null TMPDIR="$flow_tmp")
make_args=(-C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES=2)

clean_tree() {
  rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/tmp"
  rm -rf "${flow_tmp:?}"/*
}

synthesised=0
for attempt in 1 2; do
  clean_tree
  status=0
  "${flow_env[@]}" timeout --kill-after=10 "$SYNTH_TIMEOUT_S" make "${make_args[@]}" synth \
    </dev/null >>"$flow_log" 2>&1 || status=$?
  if [ "$status" -eq 0 ]; then
    synthesised=1
    break
  fi
  if [ "$status" -ne 124 ] && [ "$status" -ne 137 ]; then
    tail -n 30 "$flow_log" >&2
    fail "synthesis stopped (exit $status), see $flow_log"
  fi
  note="ctrl_flow: synthesis attempt $attempt hit the ${SYNTH_TIMEOUT_S} s time-out; its process group was killed"
  echo "$note" >>"$flow_log"
  echo "$note" >&2
done
[ "$synthesised" -eq 1 ] || fail "synthesis hit the time-out twice, see $flow_log"

if ! "${flow_env[@]}" make "${make_args[@]}" finish </dev/null >>"$flow_log" 2>&1; then
  tail -n 30 "$flow_log" >&2
  fail "the flow stopped, see $flow_log"
fi

# DRC
# The kit's deck on the final GDS, without its density and coverage rules: those hold for a
# finished chip after fill, and this block is placed inside ds_top.
if ! klayout -b -zz -rd in_gds="$results/6_final.gds" -rd report_file="$work/ds_ctrl_drc.lyrdb" \
     -rd densityRules=false -rd threads=1 -r "$platform/drc/sg13g2_minimal.lydrc" >"$work/drc.log" 2>&1; then
  tail -n 20 "$work/drc.log" >&2
  fail "KLayout DRC stopped, see $work/drc.log"
fi

# violations
# Counted: the detailed router's last DRC report (5_route_drc.rpt, checked against the count
# in its log), the antenna check after routing (its net violations in the same log) and the
# items of the KLayout run above.
violations=$("$root/.venv/bin/python" - "$reports/5_route_drc.rpt" "$work/logs/ihp-sg13g2/ds_ctrl/base/5_2_route.log" \
                       "$work/ds_ctrl_drc.lyrdb" <<'PY'
import re, sys
import xml.etree.ElementTree as ET
report, log, lyrdb = sys.argv[1:]
with open(report) as f:
    routing = sum(1 for line in f if line.startswith("  violation type:"))
with open(log) as f:
    text = f.read()
router = re.findall(r"Number of violations = (\d+)\.", text)
antenna = re.findall(r"ANT-0002\] Found (\d+) net violations", text)
if not router or not antenna:
    sys.exit("5_2_route.log: no router or antenna count")
if int(router[-1]) != routing:
    sys.exit(f"5_route_drc.rpt holds {routing} violations, the router's log {router[-1]}")
root = ET.parse(lyrdb).getroot()
if root.find("categories") is None:
    sys.exit("the KLayout report has no categories")
drc = len(root.findall("./items/item"))
print(routing + int(antenna[-1]) + drc)
PY
) || fail "a violation report is missing or unreadable"

# slack
# One corner a session, as sign-off times it, on the routed database and its own extraction.
declare -A slack
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  log=$work/sta_$corner.log
  if ! CTRL_LIB=$lib CTRL_ODB=$results/6_final.odb CTRL_SDC=$here/constraint.sdc \
       CTRL_CORNER=$corner CTRL_RULES=$platform/rcx_patterns.rules CTRL_SPEF=$work/ds_ctrl_$corner.spef \
       openroad -no_init -no_splash -threads 1 -exit "$here/sta.tcl" >"$log" 2>&1; then
    tail -n 20 "$log" >&2
    fail "timing at the $corner corner stopped, see $log"
  fi
  for check in setup hold; do
    value=$(sed -nE "s/^ctrl_slack $check (-?[0-9]+\.[0-9]+)$/\1/p" "$log")
    [ "$(printf '%s\n' "$value" | grep -c .)" -eq 1 ] || fail "no $check slack in $log"
    slack[${check}_$corner]=$value
  done
done

echo "violations = $violations"
for corner in slow fast; do
  for check in setup hold; do
    echo "${check}_slack_${corner}_ns = ${slack[${check}_$corner]}"
  done
done
