read_db $::env(SEQ_RESULTS)/6_final.odb

set antenna [check_antennas]
if {![string is integer -strict $antenna]} {
    error "check_antennas gave no count"
}

# fillers aside
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE_SPACER"} continue
    incr cells
    set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
if {$cells == 0} {
    error "the block has no cells"
}

puts "antenna_violations = $antenna"
puts "cells = $cells"
puts [format "cell_area_um2 = %.1f" $area]
