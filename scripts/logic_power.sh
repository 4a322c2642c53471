#!/usr/bin/env bash
# Power of the synthesised logic on kit cells in ngspice, through calibration and two conversions.
set -euo pipefail
cd "$(dirname "$0")/.."

root="$PWD"
work="${SIGNOFF_DIR:-$root/build/logic_power}"
vdd="${SIGNOFF_VDD:-1.2}"
mkdir -p "$work"

# SYNTHESIS
scripts/logic_synth.sh "$work" --extra sky130_fd_sc_hd__buf_2
mv "$work/sar_logic_cells.spice" "$work/logic_power_cells.spice"

# SIMULATION
# The deck includes the corner's header and the netlist from its own folder.
cat "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" > "$work/logic_power_header.spice"
printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n' > "$work/.spiceinit"
cd "$work"
ngspice -b "$root/benches/logic_power.spice" > logic_power.log 2>&1 || { tail -20 logic_power.log; exit 1; }
cd "$root"

python3 scripts/logic_power.py "$work/logic_power.log" "$vdd"
