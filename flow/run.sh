#!/bin/sh
# qseq through the kit's stock OpenROAD-flow-scripts ($FLOW_HOME, platform ihp-sg13g2): synthesis, floorplan,
# placement, clock tree, routing and the final GDS; then the kit's KLayout DRC (its maximal rule set, run_drc.py)
# on that GDS; then the timing of the routed block (its RCX parasitics) at the flow's slow and fast Liberty
# corners with the SDC's 5% derate (flow/slack.tcl). The density rules are left out of the DRC (--no_density):
# they hold for a whole chip (global densities, any 800 x 800 um window), which is filled at its top level,
# and a 95 um block alone can't be judged by them. Prints, last:
#   violations = detailed routing's DRC violations + antenna violations + the kit's DRC errors
#   slack_ns   = the worst setup, hold, recovery or removal slack at slow and fast
# and exits non-zero when a step fails or a figure can't be read (then neither figure is printed).
#
# usage: flow/run.sh [WORK]   (WORK: the build folder, default build/flow; emptied first)
set -eu

ROOT=$(cd "$(dirname "$0")/.." && pwd)
WORK=$(mkdir -p "${1:-$ROOT/build/flow}" && cd "${1:-$ROOT/build/flow}" && pwd)
: "${FLOW_HOME:?flow: FLOW_HOME is not set (OpenROAD-flow-scripts' flow folder)}"
: "${PDK_ROOT:?flow: PDK_ROOT is not set}"
# emptied first: only a folder under build/ or /tmp, or an empty one
case "$WORK" in
  "$ROOT"/build/*|/tmp/*) rm -rf "${WORK:?}"/* ;;
  *) [ -z "$(ls -A "$WORK")" ] || { echo "flow: $WORK is neither empty nor under build/" >&2; exit 1; } ;;
esac

export QMOD_ROOT="$ROOT"
ORFS="make -C $FLOW_HOME DESIGN_CONFIG=$ROOT/flow/config.mk WORK_HOME=$WORK NUM_CORES=1"
LOG=$WORK/flow.log
$ORFS finish > "$LOG" 2>&1 || { tail -n 30 "$LOG" >&2; echo "flow: the ORFS flow failed (log: $LOG)" >&2; exit 1; }
RESULTS=$WORK/results/ihp-sg13g2/qseq/base
LOGS=$WORK/logs/ihp-sg13g2/qseq/base
python3 "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" --path="$RESULTS/6_final.gds" \
  --run_dir="$WORK/drc" --no_density --mp=1 > "$WORK/drc.log" 2>&1 \
  || { tail -n 30 "$WORK/drc.log" >&2; echo "flow: the kit's DRC failed (log: $WORK/drc.log)" >&2; exit 1; }

# the last count that a sed expression prints from a file; none is a failure
last() {
  v=$(sed -n "$2" "$1" | tail -n 1)
  case "$v" in ''|*[!0-9]*) echo "flow: no count in $1 ($2)" >&2; return 1 ;; esac
  echo "$v"
}
drt=$(last "$LOGS/5_2_route.log" 's/.*\[INFO DRT-0199\] *Number of violations = \([0-9]*\)\.*$/\1/p')
ant=$(last "$LOGS/5_2_route.log" 's/.*\[INFO ANT-0002\] Found \([0-9]*\) net violations\.$/\1/p')
kdrc=$(last "$WORK/drc.log" 's/.*Number of DRC errors for maximum rule set: \([0-9]*\)$/\1/p')
echo "drt_violations = $drt"
echo "antenna_violations = $ant"
echo "drc_errors = $kdrc"

# timing of the routed block
QSEQ_RESULTS=$RESULTS QSEQ_PLATFORM=$FLOW_HOME/platforms/ihp-sg13g2 \
  openroad -exit -no_init "$ROOT/flow/slack.tcl" > "$WORK/slack.log" 2>&1 \
  || { cat "$WORK/slack.log" >&2; echo "flow: the timing report failed" >&2; exit 1; }
grep -E '^(setup|hold)_(slow|fast)_ns = ' "$WORK/slack.log"
slack=$(sed -n 's/^slack_ns = \(-\{0,1\}[0-9][0-9.]*\)$/\1/p' "$WORK/slack.log")
[ -n "$slack" ] || { cat "$WORK/slack.log" >&2; echo "flow: no slack in the timing report" >&2; exit 1; }

echo "violations = $((drt + ant + kdrc))"
echo "slack_ns = $slack"
