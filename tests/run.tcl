# Test runner

set folder [file dirname [file normalize [info script]]]
set scripts [lsort [glob -nocomplain -directory $folder test_*.tcl]]
set passed 0
set failed 0

if {[llength $scripts] == 0} {
    puts "no tests/test_*.tcl found"
    incr failed
}

foreach script $scripts {
    set name [file tail $script]
    puts "== $name"
    flush stdout

    # Stream the script's lines and keep its last one
    set pipe [open |[list [info nameofexecutable] $script 2>@1] r]
    set last ""
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        if {[string trim $line] ne ""} {
            set last $line
        }
    }
    set status 0
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : $message}]
    }

    # Take the counts, and count a crash or a missing tally as one failure
    if {![regexp {(\d+) passed, (\d+) failed$} $last -> script_passed script_failed]} {
        puts "FAIL $name: no counts at the end (exit $status)"
        incr failed
        continue
    }
    incr passed $script_passed
    incr failed $script_failed
    if {$status ne "0" && $script_failed == 0} {
        puts "FAIL $name: exit $status with no failed case"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
