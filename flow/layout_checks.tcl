read_db $::env(FLOW_ODB)

puts "antenna_nets = [check_antennas -report_file $::env(ANTENNA_REPORT)]"

set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
    if { [$net getSigType] in {POWER GROUND} } {
        continue
    }
    if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } {
        continue
    }
    if { [$net getWire] eq "NULL" } {
        incr unrouted
    }
}
if { $unrouted == 0 && ![design_is_routed] } {
    error "router reports unrouted nets that the net walk missed"
}
puts "unrouted_nets = $unrouted"

# every instance except the fillers, which carry no logic
set microns [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if { [$master getType] eq "CORE_SPACER" } {
        continue
    }
    incr cells
    set area [expr { $area + double([$master getWidth]) * [$master getHeight] / $microns / $microns }]
}
set die [$block getDieArea]
set die_area [expr { double([$die dx]) * [$die dy] / $microns / $microns }]
puts "cells = $cells"
puts [format "cell_area_um2 = %.1f" $area]
puts [format "die_area_um2 = %.1f" $die_area]
