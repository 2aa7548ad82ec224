#!/bin/bash
# Runs the controller through the stock OpenROAD flow into build/flow.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
: "${FLOW_HOME:=}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT

# TOOLS
if ! command -v openroad > /dev/null; then
    echo "run_flow: error: openroad not found on PATH" >&2
    exit 1
fi
if [ -z "$FLOW_HOME" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run_flow: error: FLOW_HOME does not point to OpenROAD-flow-scripts/flow (FLOW_HOME='$FLOW_HOME')" >&2
    exit 1
fi
if [ ! -f "$root/build/inibit_ctrl.v" ]; then
    echo "run_flow: error: build/inibit_ctrl.v is missing; run make build first" >&2
    exit 1
fi

# HAND CELL VIEWS
mkdir -p "$work/views"
python3 "$root/tools/cell_lef.py" "$root/cells/inibit_inlatch.spice" "$root/cells/inibit_latchen.spice" \
    -o "$work/views/inibit_cells.lef"
for corner in ss_n40C_1v28 ff_n40C_1v95; do
    python3 "$root/tools/characterise.py" "$corner" -o "$work/views/inibit_cells_$corner.lib"
done

# FLOW
# A fresh run every time, so that no step is skipped on a stale result.
rm -rf "$work/orfs"
export INIBIT_ROOT=$root
make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" \
    finish > "$work/flow.log" 2>&1 || {
    echo "run_flow: error: the flow failed (log in build/flow/flow.log)" >&2
    tail -20 "$work/flow.log" >&2
    exit 1
}

# ROUTED NETLIST AS SPICE
results=$work/orfs/results/sky130hd/inibit_ctrl/base
# Kept in build/flow until the figures have been read, so a failed run leaves no routed netlist for make.
python3 "$root/tools/yosys_to_spice.py" "$results/6_final.v" -o "$work/inibit_ctrl_routed.spice" \
    --kit-spice "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
    --cells "$root/cells/inibit_latchen.spice" --cells "$root/cells/inibit_inlatch.spice" \
    --ports "CLK RSTN CEN WEN A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 RDENF WRENF AQ0 AQ1 AQ2 AQ3 AQ4 AQ5 DQ0 DQ1 DQ2 DQ3 RD WR VDD VSS" \
    --drop "sky130_fd_sc_hd__tapvpwrvgnd_*" --drop "sky130_fd_sc_hd__fill_*" --drop "sky130_fd_sc_hd__decap_*" \
    --source "build/flow/orfs/results/sky130hd/inibit_ctrl/base/6_final.v"
python3 "$root/tools/flow_figures.py" "$work/orfs"
mv "$work/inibit_ctrl_routed.spice" "$root/build/inibit_ctrl_routed.spice"
