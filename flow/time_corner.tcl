# velsense_seq corner timing

proc require {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "time_corner.tcl: error: $name is not set"
        exit 1
    }
    return $::env($name)
}

set corner [require FLOW_CORNER]
set liberty [require FLOW_LIBERTY]
set rules [require FLOW_RC_RULES]
set database [require FLOW_ODB]
set constraints [require FLOW_SDC]
set summary [require FLOW_SUMMARY]
set work [file dirname $summary]

# Load one corner
read_liberty $liberty
read_db $database
read_sdc $constraints
set_propagated_clock [all_clocks]

# Derate every cell and net by 5 %, whatever the SDC says
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# Extract this corner's parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
write_spef [file join $work $corner.spef]
read_spef [file join $work $corner.spef]

# Report the paths
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 4 \
    > [file join $work ${corner}_setup.rpt]
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 4 \
    > [file join $work ${corner}_hold.rpt]
set check_report [file join $work ${corner}_check_setup.rpt]
check_setup -verbose > $check_report

# Count what check_setup found
set channel [open $check_report]
set warnings 0
foreach line [split [read $channel] "\n"] {
    if {[string trim $line] ne ""} {
        incr warnings
    }
}
close $channel

# Write the summary
set clocks [all_clocks]
set channel [open $summary w]
puts $channel "corner $corner"
puts $channel "liberty [file tail $liberty]"
puts $channel "rc_rules [file tail $rules]"
puts $channel "clocks [llength $clocks]"
foreach clock $clocks {
    puts $channel "period_ns [format %.4f [get_property $clock period]]"
}
puts $channel "endpoints [sta::endpoint_count]"
puts $channel "setup_slack_ns [format %.4f [worst_slack -max]]"
puts $channel "hold_slack_ns [format %.4f [worst_slack -min]]"
puts $channel "setup_warnings $warnings"
close $channel
puts "time_corner.tcl: wrote $summary"
exit
