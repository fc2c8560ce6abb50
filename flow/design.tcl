# Cells, areas and antenna check of the final database
foreach name {FLOW_RESULTS FLOW_REPORT} {
    if {![info exists ::env($name)]} {
        puts "design: $name is not set"
        exit 1
    }
}
set results $::env(FLOW_RESULTS)
if {![file readable $results/6_final.odb]} {
    puts "design: cannot read $results/6_final.odb"
    exit 1
}
read_db $results/6_final.odb

# Fill and tap cells are left out of the count
set block [ord::get_db_block]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[lsearch -exact {CORE_SPACER CORE_WELLTAP} [$master getType]] >= 0} {
        continue
    }
    incr cells
    set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight]}]
}
set micron [[ord::get_db_tech] getDbUnitsPerMicron]
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / ($micron * $micron)}]
set cell_area [expr {$cell_area / ($micron * $micron)}]

set antenna_nets [check_antennas -report_file $::env(FLOW_REPORT).antenna]

set out [open $::env(FLOW_REPORT) w]
puts $out "# Written by flow/design.tcl from $results/6_final.odb"
puts $out "cells = $cells"
puts $out [format "cell_area_um2 = %.1f" $cell_area]
puts $out [format "core_area_um2 = %.1f" $core_area]
puts $out "antenna_violations = $antenna_nets"
close $out
