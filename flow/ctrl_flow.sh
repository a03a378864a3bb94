#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
ROOT=$PWD

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make python3; do
    command -v "$tool" >/dev/null || { echo "$tool not found" >&2; exit 1; }
done

# A stale run would leave old reports behind
WORK=$ROOT/build/flow
rm -rf "$WORK"
mkdir -p "$WORK"

if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/ctrl/config.mk" WORK_HOME="$WORK" \
        NUM_CORES=2 finish >"$WORK/flow.log" 2>&1; then
    tail -n 40 "$WORK/flow.log" >&2
    echo "flow failed, see $WORK/flow.log" >&2
    exit 1
fi

RUN=sky130hd/sinvio_ctrl/base
python3 flow/flow_figures.py "$WORK/logs/$RUN" "$WORK/reports/$RUN" "$WORK/results/$RUN"
