# Test helpers

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] velsense-[file rootname [file tail $argv0]]-[pid]]
file delete -force $scratch
file mkdir $scratch
set passed 0
set failed 0

# Keep the caller's run folder and input out of the cases
foreach name {SIGNOFF_DIR SIGNOFF_VIN} {
    unset -nocomplain env($name)
}

proc report {name ok {detail ""}} {
    if {$ok} {
        incr ::passed
        puts "PASS $name"
    } else {
        incr ::failed
        puts "FAIL $name: $detail"
    }
    flush stdout
}

# Run a command and keep its exit status, stdout and stderr
proc run_command {command} {
    set out_file [file join $::scratch stdout.txt]
    set err_file [file join $::scratch stderr.txt]
    set status 0
    if {[catch {exec {*}$command > $out_file 2> $err_file} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "exec: $message"}]
    }
    set channel [open $out_file]
    set stdout_text [read $channel]
    close $channel
    set channel [open $err_file]
    set stderr_text [string trim [read $channel]]
    close $channel
    return [list $status $stdout_text $stderr_text]
}

# Run a bench script and split its figures from any other output
proc run_tool {script arguments} {
    lassign [run_command [list [info nameofexecutable] [file join $::root benches $script] {*}$arguments]] \
        status stdout_text stderr_text
    set figures {}
    set stray {}
    foreach line [split [string trim $stdout_text] "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        } elseif {[string trim $line] ne ""} {
            lappend stray $line
        }
    }
    return [dict create status $status figures $figures stray $stray stderr $stderr_text]
}

# Check figures against expected values and absolute tolerances
proc expect_figures {name result expected} {
    if {[dict get $result status] ne "0"} {
        report $name 0 "exit [dict get $result status]: [dict get $result stderr]"
        return
    }
    if {[llength [dict get $result stray]] > 0} {
        report $name 0 "unparsed stdout: [dict get $result stray]"
        return
    }
    set problems {}
    foreach {figure value tolerance} $expected {
        if {![dict exists $result figures $figure]} {
            lappend problems "$figure missing"
            continue
        }
        set got [dict get $result figures $figure]
        if {abs($got - $value) > $tolerance} {
            lappend problems [format "%s = %.6g, expected %.6g +- %.3g" $figure $got $value $tolerance]
        }
    }
    report $name [expr {[llength $problems] == 0}] [join $problems "; "]
}

# Check that a run failed and printed no figure
proc expect_failure {name result} {
    if {[dict get $result status] eq "0"} {
        report $name 0 "exited 0 with [dict get $result figures]"
    } elseif {[dict size [dict get $result figures]] > 0} {
        report $name 0 "failed but printed [dict get $result figures]"
    } elseif {![string match "*error*" [dict get $result stderr]]} {
        report $name 0 "failed without an error message"
    } else {
        report $name 1
    }
}

# Read a file as a list of lines
proc read_lines {path} {
    set channel [open $path]
    set lines [split [string trimright [read $channel]] "\n"]
    close $channel
    return $lines
}

# Write a list of lines to a file
proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
    return $path
}

# Copy a case from tests/cases without its title line
proc case_file {name {target ""}} {
    if {$target eq ""} {
        set target [file join $::scratch $name]
    }
    set lines [read_lines [file join $::root tests cases $name]]
    return [write_lines $target [lsearch -all -inline -not -glob $lines "#*"]]
}
