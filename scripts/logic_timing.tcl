# One corner a session, so that no generated clock mixes the latencies of two corners.
read_db $::env(ODB)
read_liberty $::env(LIBERTY)
read_spef $::env(SPEF)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# COMPARATOR CLOCK GATE
set gates {}
foreach cell [get_cells *] {
    if {[string match sky130_fd_sc_hd__dlclkp* [get_property $cell ref_name]]} {
        lappend gates $cell
    }
}
if {[llength $gates] != 1} {
    error "expected one latch clock gate, found [llength $gates]"
}
set gate_enable [get_pins [get_full_name [lindex $gates 0]]/GATE]

# REPORTS
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min_max -to $gate_enable -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
# comp_clk rises as clk falls, so its delay counts from the half period.
set comp_clk_driver [get_pins -of_objects [get_nets comp_clk] -filter "direction==output"]
set comp_clk_delay [expr {[get_property $comp_clk_driver arrival_max_rise] - $period / 2.0}]

# The analog controls count from the rising clk edge at the port.
set analog_delay 0.0
foreach port $analog_outputs {
    set points [get_property [find_timing_paths -to $port -path_delay max] points]
    set arrival [get_property [lindex $points end] arrival]
    if {$arrival > $analog_delay} {
        set analog_delay $arrival
        set analog_worst [get_full_name $port]
    }
}
puts "slowest analog control: $analog_worst"

set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
    + [sta::max_fanout_violation_count]}]

puts "liberty: $::env(LIBERTY)"
puts "derate_percent: $derate_percent"
puts "setup_slack_ns: [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns: [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "comp_clk_delay_ns: [format %.4f $comp_clk_delay]"
puts "analog_output_delay_ns: [format %.4f $analog_delay]"
puts "clock_gate_setup_slack_ns: [format %.4f [get_property $gate_enable slack_max]]"
puts "clock_gate_hold_slack_ns: [format %.4f [get_property $gate_enable slack_min]]"
puts "electrical_violations: $electrical"
