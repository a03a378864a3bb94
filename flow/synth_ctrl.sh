#!/usr/bin/env bash
set -euo pipefail

cd "$(dirname "$0")/.."
export TMPDIR=/tmp

KIT=${PDK_ROOT:?}/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY=$KIT/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
OUT=build/rtl
mkdir -p "$OUT"

# Probe and power-domain cells are never placed by the flow either
DONT_USE="-dont_use *lpflow* -dont_use *probe*"

yosys -q -l "$OUT/synth_ctrl.log" -p "
    read_liberty -lib $LIBERTY
    read_slang rtl/sinvio_ctrl.sv --top sinvio_ctrl
    hierarchy -check -top sinvio_ctrl
    synth -top sinvio_ctrl -flatten
    dfflibmap -liberty $LIBERTY $DONT_USE
    abc -liberty $LIBERTY $DONT_USE
    opt_clean -purge
    hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
    insbuf -buf sky130_fd_sc_hd__buf_2 A X
    opt_clean -purge
    check -assert -noinit
    tee -o $OUT/sinvio_ctrl.stat stat -liberty $LIBERTY
    write_verilog -noattr $OUT/sinvio_ctrl.v
    write_json $OUT/sinvio_ctrl.json
"

python3 flow/netlist_spice.py "$OUT/sinvio_ctrl.json" "$KIT/spice/sky130_fd_sc_hd.spice" \
    "$OUT/sinvio_ctrl.spice" --top sinvio_ctrl --ports "EN CLK CMP ENA FC CLKG READY VDD VSS"

# CLK may reach one pin only, on the AND cell that gates it with EN
gate=$(awk '/^X/ { for (i = 2; i < NF; i++) if ($i == "CLK") print $NF }' "$OUT/sinvio_ctrl.spice")
if ! [[ $gate =~ ^sky130_fd_sc_hd__and2_[0-9]+$ ]]; then
    echo "CLK drives '$gate' in $OUT/sinvio_ctrl.spice, not one AND cell" >&2
    exit 1
fi

echo "wrote $OUT/sinvio_ctrl.spice"
