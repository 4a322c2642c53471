#!/usr/bin/env bash
# Synthesise sar_logic on sky130_fd_sc_hd at the typical Liberty and write it as a SPICE subcircuit.
# Usage: logic_synth.sh FOLDER [options of logic_netlist.py]
set -euo pipefail
cd "$(dirname "$0")/.."

work="$1"
shift
kit="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd"
liberty="$kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
ports="clk rst_n cmp_p test trim_load trim_value sample cal comp_clk comp_clr dac_pa dac_pb dac_na dac_nb
       trim_p trim_n code valid cal_done trim_word"
mkdir -p "$work"

yosys -q -l "$work/yosys.log" -p "
    read_slang rtl/sar_logic.sv --top sar_logic
    synth -top sar_logic -flatten
    dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *probe*
    abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
    hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
    opt_clean -purge
    write_json $work/sar_logic.json"

python3 scripts/logic_netlist.py "$work/sar_logic.json" "$kit/spice/sky130_fd_sc_hd.spice" --top sar_logic \
    --ports "$(echo $ports)" "$@" > "$work/sar_logic_cells.spice"
