#!/bin/sh
# ------------------------------------------------------------------
# run.sh  stock ORFS flow of cisar_ctrl, then its routed figures
# ------------------------------------------------------------------

set -eu

if [ -z "${SIGNOFF_DIR:-}" ]; then
    echo "run.sh: SIGNOFF_DIR is not set" >&2
    exit 1
fi

root=$(pwd)
work=$SIGNOFF_DIR/orfs
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"

# Yosys's abc hangs under a long TMPDIR. Two cores serve the block,
# and no bytecode is written beside the flow's own scripts.
export TMPDIR=/tmp
export NUM_CORES=2
export PYTHONDONTWRITEBYTECODE=1

orfs() {
    make --no-print-directory -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
}

value() {
    orfs -s "print-$1" | sed -n "s/^$1: //p"
}

fail() {
    echo "run.sh: $1" >&2
    exit 1
}

# ------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------

rm -rf "$work"
mkdir -p "$work"
cd "$work"

if ! orfs finish > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "the flow stopped, see $work/flow.log"
fi

results=$(value RESULTS_DIR)
logs=$(value LOG_DIR)
slow_lib=$(value SLOW_LIB_FILES)
fast_lib=$(value FAST_LIB_FILES)

for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
    [ -s "$file" ] || fail "$file is missing"
done

# ------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------

python3 - "$logs/5_2_route.json" <<'PY' || fail "no routing figures in $logs/5_2_route.json"
import json, sys
metrics = json.load(open(sys.argv[1]))
print("route_violations = %d" % metrics["detailedroute__route__drc_errors"])
print("antenna_violations = %d" % metrics["detailedroute__antenna__violating__nets"])
PY

# ------------------------------------------------------------------
# Slack, one Liberty corner a session
# ------------------------------------------------------------------

export FLOW_RESULTS="$results"
export FLOW_SDC="$root/flow/constraint.sdc"

for corner in slow fast; do
    case $corner in
        slow) FLOW_LIBERTY=$slow_lib ;;
        fast) FLOW_LIBERTY=$fast_lib ;;
    esac
    export FLOW_CORNER=$corner FLOW_LIBERTY
    openroad -threads 2 -no_init -no_splash -exit "$root/flow/slack.tcl" \
        > "$work/slack_$corner.log" 2>&1 || {
        tail -n 20 "$work/slack_$corner.log" >&2
        fail "slack at $corner could not be read"
    }
    grep -E '^[a-z_0-9]+ = ' "$work/slack_$corner.log"
done

# ------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------

openroad -threads 2 -no_init -no_splash -exit "$root/flow/cells.tcl" > "$work/cells.log" 2>&1 || {
    tail -n 20 "$work/cells.log" >&2
    fail "the cell count could not be read"
}
grep -E '^[a-z_0-9]+ = ' "$work/cells.log"
