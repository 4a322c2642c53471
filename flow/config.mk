export DESIGN_NAME = sar_logic
export PLATFORM    = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_logic.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc

# TIMING CORNERS
# Repair at the kit's slowest and fastest Liberty, the corners that the timing script judges.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65

# The default port buffer here is a delay cell, which would slow the comparator clock by nanoseconds.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2
