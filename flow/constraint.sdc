current_design sar_logic

set period 62.5
set derate_percent 5

# CLOCK
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# DRIVERS AND LOADS
# Every port meets a sky130_fd_sc_hd__buf_2 of the top level; 10 fF is its pin and an estimated wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# COMPARATOR DECISION
# The comparator evaluates while clk is low, so cmp_p counts from the falling edge.
set decision_delay 25.0
set_input_delay -clock clk -clock_fall -max $decision_delay [get_ports cmp_p]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports cmp_p]

# CONTROL INPUTS
set control_inputs [get_ports {test trim_load trim_value[*]}]
set_input_delay -clock clk -max [expr {0.2 * $period}] $control_inputs
set_input_delay -clock clk -min 0.5 $control_inputs

# ASYNCHRONOUS RESET
# rst_n is asserted at any time and released through the two-flop synchroniser, so its recovery
# at the synchroniser is bounded by a delay, and no hold applies.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ANALOG CONTROLS
# The DAC, sampler, multiplexer and trim arrays must settle before clk falls. The DAC settles a
# trial in 9.4 ns at ss_cold (cdac_settle), so these outputs must arrive 12.5 ns before the fall.
set analog_outputs [get_ports {sample cal comp_clr dac_pa[*] dac_pb[*] dac_na[*] dac_nb[*] trim_p[*] trim_n[*]}]
set_output_delay -clock clk -clock_fall -max 12.5 $analog_outputs
set_output_delay -clock clk -clock_fall -min 0.0 $analog_outputs

# RESULTS
set result_outputs [get_ports {code[*] valid cal_done trim_word[*]}]
set_output_delay -clock clk -max [expr {0.2 * $period}] $result_outputs
set_output_delay -clock clk -min 0.0 $result_outputs

# COMPARATOR ENABLE
# The clock gate outside the block latches comp_enable while clk is high, so the enable must be
# there before clk falls. The 2 ns covers the gate's setup, up to 1.23 ns in the slowest Liberty.
set_output_delay -clock clk -clock_fall -max 2.0 [get_ports comp_enable]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports comp_enable]

# DERATE
set_timing_derate -early [expr {1.0 - $derate_percent / 100.0}]
set_timing_derate -late [expr {1.0 + $derate_percent / 100.0}]
