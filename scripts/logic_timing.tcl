# One corner a session, so that no clock mixes the latencies of two corners.
read_db $::env(ODB)
read_liberty $::env(LIBERTY)
read_spef $::env(SPEF)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# REPORTS
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min_max -to [get_ports comp_enable] -format full_clock_expanded
report_checks -path_delay max -from [get_ports cmp_p] -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# FIGURES
# The enable launches on the rising clk edge and is checked at the falling one.
set enable_path [find_timing_paths -to [get_ports comp_enable] -path_delay max]
set enable_arrival [get_property [lindex [get_property $enable_path points] end] arrival]
set enable_slack [get_property $enable_path slack]

# Latest arrival of cmp_p after clk falls that the flops still take.
set decision_path [find_timing_paths -from [get_ports cmp_p] -path_delay max]
set decision_required [expr {$decision_delay + [get_property $decision_path slack]}]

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
puts "comp_enable_arrival_ns: [format %.4f $enable_arrival]"
puts "analog_output_delay_ns: [format %.4f $analog_delay]"
puts "comp_enable_slack_ns: [format %.4f $enable_slack]"
puts "cmp_p_required_ns: [format %.4f $decision_required]"
puts "electrical_violations: $electrical"
