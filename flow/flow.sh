#!/bin/sh
# ============================================================================
# flow.sh    Cuplin logic through the stock OpenROAD flow
# ============================================================================

set -eu

root=$(pwd)
mkdir -p "${SIGNOFF_DIR:=build/flow}"
work=$(cd "$SIGNOFF_DIR" && pwd)
design=$work/orfs

# ----------------------------------------------------------------------------
# Stock flow, synthesis to finish
# ----------------------------------------------------------------------------

# Every output stays under the run's own folder because the flow's home is
# read-only.
rm -rf "$design"
mkdir -p "$design"
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    CUPLIN_ROOT="$root" \
    WORK_HOME="$design" \
    RESULTS_DIR="$design/results" \
    LOG_DIR="$design/logs" \
    REPORTS_DIR="$design/reports" \
    OBJECTS_DIR="$design/objects" \
    finish > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log" >&2; exit 1; }
echo "flow finished in $(( $(date +%s) - start )) s of wall time" >&2

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

exec python3 "$root/scripts/flow_report.py" "$design"
