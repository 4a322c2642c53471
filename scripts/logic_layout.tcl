read_db $::env(ODB)

# ANTENNAS
puts "antenna_violations: [check_antennas]"

# UNROUTED NETS
# A signal net with two or more pins must carry a routed wire.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
        continue
    }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins >= 2 && [$net getWire] eq "NULL"} {
        puts "unrouted net: [$net getName]"
        incr unrouted
    }
}
puts "unrouted_nets: $unrouted"
