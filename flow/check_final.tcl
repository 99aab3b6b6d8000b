# velsense_seq routed database check

foreach name {FLOW_ODB FLOW_DRC FLOW_SUMMARY} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "check_final.tcl: error: $name is not set"
        exit 1
    }
}

read_db $env(FLOW_ODB)
set block [ord::get_db_block]

# Check the routing again on the final database
drt::check_drc -output_file $env(FLOW_DRC)
set category [$block findMarkerCategory DRC]
if {$category eq "NULL"} {
    puts stderr "check_final.tcl: error: check_drc left no DRC marker category"
    exit 1
}

# Count the logic cells, leaving out taps and fill
set cells 0
set area 0.0
set units [$block getDbUnitsPerMicron]
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller] || [$master getType] in {CORE_WELLTAP CORE_SPACER ENDCAP}} {
        continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($units * $units)}]
}

# Write the summary
set channel [open $env(FLOW_SUMMARY) w]
puts $channel "violations [$category getMarkerCount]"
puts $channel "cells $cells"
puts $channel "cell_area_um2 [format %.2f $area]"
close $channel
puts "check_final.tcl: wrote $env(FLOW_SUMMARY)"
exit
