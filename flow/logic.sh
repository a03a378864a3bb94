#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "$tool not found" >&2; exit 1; }
done

CELLS=${PDK_ROOT:?}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
OUT=${SIGNOFF_DIR:-build/logic}
mkdir -p "$OUT"

# Kit cells instantiated in the RTL run from the kit's functional models
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s sinvio_ctrl_tb -o "$OUT/sinvio_ctrl_tb.vvp" \
    "$CELLS/primitives.v" "$CELLS/sky130_fd_sc_hd.v" \
    rtl/sinvio_ctrl.sv rtl/sinvio_ctrl_tb.sv

vvp -n "$OUT/sinvio_ctrl_tb.vvp" | tee "$OUT/logic.log"

# A run that stopped early has no closing figure
grep -E '^[A-Za-z_]+ = ' "$OUT/logic.log" | tail -n 1 | grep -Eq '^failures = [0-9]+$' || {
    echo "testbench ended without its failure count" >&2
    exit 1
}
