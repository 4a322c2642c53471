#!/usr/bin/env bash
# Power of the synthesised logic on kit cells in ngspice, through calibration and four conversions.
set -euo pipefail
cd "$(dirname "$0")/.."

root="$PWD"
work="${SIGNOFF_DIR:-$root/build/logic_power}"
vdd="${SIGNOFF_VDD:-1.2}"
kit="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd"
liberty="$kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
ports="clk rst_n cmp_p test trim_load trim_value sample cal comp_clk comp_clr dac_pa dac_pb dac_na dac_nb
       trim_p trim_n code valid cal_done trim_word"
mkdir -p "$work"

# SYNTHESIS
yosys -q -l "$work/yosys.log" -p "
    read_slang rtl/sar_logic.sv --top sar_logic
    synth -top sar_logic -flatten
    dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *probe*
    abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
    hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
    opt_clean -purge
    write_json $work/sar_logic.json"

python3 scripts/logic_netlist.py "$work/sar_logic.json" "$kit/spice/sky130_fd_sc_hd.spice" --top sar_logic \
    --ports "$(echo $ports)" --extra sky130_fd_sc_hd__buf_2 > "$work/logic_power_cells.spice"

# SIMULATION
# The deck includes the corner's header and the netlist from its own folder.
cat "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" > "$work/logic_power_header.spice"
printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > "$work/.spiceinit"
cd "$work"
ngspice -b "$root/benches/logic_power.spice" > logic_power.log 2>&1 || { tail -20 logic_power.log; exit 1; }
cd "$root"

python3 scripts/logic_power.py "$work/logic_power.log" "$vdd"
