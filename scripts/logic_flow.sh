#!/usr/bin/env bash
# Route sar_logic through the stock OpenROAD flow and time it at the kit's slowest and fastest Liberty.
set -euo pipefail
cd "$(dirname "$0")/.."

export PROJECT_ROOT="$PWD"
work="$PWD/build/logic_flow"
results="$work/results/sky130hd/sar_logic/base"
liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"

# FLOW
scripts/logic_route.sh "$work"

# TIMING, ONE CORNER A SESSION
for corner in ss_n40C_1v28 ff_n40C_1v95; do
    LIBERTY="$liberty/sky130_fd_sc_hd__$corner.lib" ODB="$results/6_final.odb" SPEF="$results/6_final.spef" \
        SDC="$PROJECT_ROOT/flow/constraint.sdc" \
        openroad -no_init -exit scripts/logic_timing.tcl > "$work/timing_$corner.log" 2>&1 \
        || { tail -20 "$work/timing_$corner.log"; exit 1; }
done

# LAYOUT CHECKS
ODB="$results/6_final.odb" openroad -no_init -exit scripts/logic_layout.tcl > "$work/layout.log" 2>&1 \
    || { tail -20 "$work/layout.log"; exit 1; }

python3 scripts/logic_flow.py "$work/timing_ss_n40C_1v28.log" "$work/timing_ff_n40C_1v95.log" \
    "$work/layout.log" "$work/reports/sky130hd/sar_logic/base/5_route_drc.rpt"
