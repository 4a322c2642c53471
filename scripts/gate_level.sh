#!/usr/bin/env bash
# Put the routed logic on kit cells in place of the co-simulation view, for the gate-level run at ss_cold.
set -euo pipefail
cd "$(dirname "$0")/.."

work="build/gate_level"
kit="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd"
ports="clk rst_n cmp_p test trim_load trim_value sample cal comp_enable comp_clr dac_pa dac_pb dac_na dac_nb
       trim_p trim_n code valid cal_done trim_word"
mkdir -p "$work"

# ROUTED NETLIST
# The routed netlist is used, with the clock tree and port buffers that the block is built with.
scripts/logic_flow.sh
yosys -q -l "$work/yosys.log" -p "
    read_liberty -lib $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
    read_verilog build/logic_flow/results/sky130hd/sar_logic/base/6_final.v
    hierarchy -top sar_logic
    write_json $work/sar_logic.json"
python3 scripts/logic_netlist.py "$work/sar_logic.json" "$kit/spice/sky130_fd_sc_hd.spice" --top sar_logic \
    --ports "$(echo $ports)" --no-kit > "$work/sar_logic_cells.spice"

# GATE-LEVEL TOP LEVEL
# The control view keeps its input cells and comparator drivers, and its co-simulation section,
# from "* LOGIC CORE" to the comparator drivers, is replaced by the netlist. cal_done then drives
# the VCM switch's buffer straight.
awk '
    /^\* LOGIC CORE$/ { skipping = 1
        print "* LOGIC ON KIT CELLS"
        print "XLOGIC CLK_IN RST_N_IN CMPP_IN TEST_IN TRIM_LOAD_IN"
        print "+ TRIM_VALUE5_IN TRIM_VALUE4_IN TRIM_VALUE3_IN TRIM_VALUE2_IN TRIM_VALUE1_IN TRIM_VALUE0_IN"
        print "+ L_SAMPLE L_CAL L_COMP_ENABLE L_CLR L_PA4 L_PA3 L_PA2 L_PA1 L_PA0 L_PB4 L_PB3 L_PB2 L_PB1 L_PB0"
        print "+ L_NA4 L_NA3 L_NA2 L_NA1 L_NA0 L_NB4 L_NB3 L_NB2 L_NB1 L_NB0"
        print "+ L_TP4 L_TP3 L_TP2 L_TP1 L_TP0 L_TN4 L_TN3 L_TN2 L_TN1 L_TN0"
        print "+ CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VALID CAL_DONE"
        print "+ TRIM_WORD5 TRIM_WORD4 TRIM_WORD3 TRIM_WORD2 TRIM_WORD1 TRIM_WORD0 VDDD VSS sar_logic"
        print ""
        next }
    /^\* COMPARATOR DRIVERS$/ { skipping = 0 }
    skipping { next }
    { sub(/^XOUT_VCM_OFF L_CAL_DONE /, "XOUT_VCM_OFF CAL_DONE "); print }
' circuits/sar_adc.spice > "$work/sar_adc_gates.spice"
grep -q "^XLOGIC" "$work/sar_adc_gates.spice"
grep -q "^XOUT_VCM_OFF CAL_DONE " "$work/sar_adc_gates.spice"
if grep -q "d_cosim\|dac_bridge\|adc_bridge" "$work/sar_adc_gates.spice"; then
    echo "gate_level: the co-simulation view is still in the top level" >&2
    exit 1
fi
