#!/usr/bin/env bash
# Power of the routed logic on kit cells in ngspice, through calibration and two conversions.
set -euo pipefail
cd "$(dirname "$0")/.."

root="$PWD"
work="${SIGNOFF_DIR:-$root/build/logic_power}"
vdd="${SIGNOFF_VDD:-1.2}"
kit="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd"
results="$work/flow/results/sky130hd/sar_logic/base"
ports="clk rst_n cmp_p test trim_load trim_value sample cal comp_enable comp_clr dac_pa dac_pb dac_na dac_nb
       trim_p trim_n code valid cal_done trim_word"
mkdir -p "$work"

# ROUTED NETLIST
# The block is routed within this bench, so the netlist carries its clock tree and port buffers, and
# every net its routed capacitance. The flow places no decap cells, and its fill and tap cells, which
# the final netlist leaves out, hold no devices.
scripts/logic_route.sh "$work/flow"
yosys -q -l "$work/yosys.log" -p "
    read_liberty -lib $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
    read_verilog $results/6_final.v
    hierarchy -top sar_logic
    write_json $work/sar_logic.json"
extra="sky130_fd_sc_hd__buf_2 sky130_fd_sc_hd__clkinv_2 sky130_fd_sc_hd__dlclkp_4"
python3 scripts/logic_netlist.py "$work/sar_logic.json" "$kit/spice/sky130_fd_sc_hd.spice" --top sar_logic \
    --ports "$(echo $ports)" --extra "$extra" --spef "$results/6_final.spef" \
    > "$work/logic_power_cells.spice"

# SIMULATION
# The deck includes the corner's header and the netlist from its own folder.
cat "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" > "$work/logic_power_header.spice"
printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > "$work/.spiceinit"
cd "$work"
ngspice -b "$root/benches/logic_power.spice" > logic_power.log 2>&1 || { tail -20 logic_power.log; exit 1; }
cd "$root"

python3 scripts/logic_power.py "$work/logic_power.log" "$vdd"
