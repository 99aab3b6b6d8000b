# velsense_seq flow figures

proc fail {message} {
    puts stderr "results.tcl: error: $message"
    exit 1
}

proc usage {} {
    fail "usage: results.tcl --corner NAME SUMMARY ... --final SUMMARY REPORT ?--drc REPORT ...?"
}

# Read a file that must exist and hold text
proc read_text {path} {
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Accept plain decimals only, so nan, inf and hex fail
proc require_number {path key value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        fail "$path: $key is not a number: '$value'"
    }
    return $value
}

proc require_count {path key value} {
    if {![regexp {^[0-9]+$} $value]} {
        fail "$path: $key is not a count: '$value'"
    }
    return [scan $value %d]
}

# Read a summary of 'key value' lines, each key known and given once
proc read_summary {path keys {repeatable {}}} {
    set summary [dict create]
    set number 0
    foreach line [split [read_text $path] "\n"] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+) (\S+)$} $line -> key value]} {
            fail "$path line $number is not 'key value': '$line'"
        }
        if {$key ni $keys && $key ni $repeatable} {
            fail "$path line $number has an unknown key '$key'"
        }
        if {$key in $repeatable} {
            dict lappend summary $key $value
        } elseif {[dict exists $summary $key]} {
            fail "$path gives $key twice"
        } else {
            dict set summary $key $value
        }
    }
    foreach key [concat $keys $repeatable] {
        if {![dict exists $summary $key]} {
            fail "$path has no $key"
        }
    }
    return $summary
}

# Check one corner's timing summary
proc read_corner {name path} {
    set summary [read_summary $path {corner liberty rc_rules clocks endpoints setup_slack_ns hold_slack_ns setup_warnings} \
        {period_ns}]
    if {[dict get $summary corner] ne $name} {
        fail "$path is for corner '[dict get $summary corner]', not '$name'"
    }
    set clocks [require_count $path clocks [dict get $summary clocks]]
    set periods [dict get $summary period_ns]
    if {$clocks == 0 || $clocks != [llength $periods]} {
        fail "$path lists $clocks clocks and [llength $periods] periods"
    }
    foreach period $periods {
        if {[require_number $path period_ns $period] <= 0} {
            fail "$path has a period of $period ns"
        }
    }
    if {[require_count $path endpoints [dict get $summary endpoints]] == 0} {
        fail "$path has no timed endpoint"
    }
    set warnings [require_count $path setup_warnings [dict get $summary setup_warnings]]
    if {$warnings > 0} {
        fail "$path: check_setup reported $warnings lines (unclocked or unconstrained paths)"
    }

    # An unconstrained design reports a slack near 1e30
    foreach key {setup_slack_ns hold_slack_ns} {
        set slack [require_number $path $key [dict get $summary $key]]
        if {abs($slack) >= 1e6} {
            fail "$path: $key is $slack, so no path was timed"
        }
    }
    return [dict create period [lindex $periods 0] setup [dict get $summary setup_slack_ns] \
        hold [dict get $summary hold_slack_ns]]
}

# Count the entries of a detailed router DRC report
proc count_violations {path} {
    set lines [split [read_text $path] "\n"]
    set count 0
    set expect type
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            if {$expect ne "type"} {
                fail "$path line $number: blank line inside a violation"
            }
            continue
        }
        switch -- $expect {
            type {
                if {![regexp {^violation type: \S} $line]} {
                    fail "$path line $number is not a violation type: '$line'"
                }
                incr count
                set expect srcs
            }
            srcs {
                if {![regexp {^\s+srcs:} $line]} {
                    fail "$path line $number is not a srcs line: '$line'"
                }
                set expect bbox
            }
            bbox {
                set real {[-+]?[0-9]+(?:\.[0-9]+)?}
                if {![regexp "^\\s+bbox = \\($real, $real\\) - \\($real, $real\\) on Layer \\S+$" $line]} {
                    fail "$path line $number is not a bbox line: '$line'"
                }
                set expect type
            }
        }
    }
    if {$expect ne "type"} {
        fail "$path ends inside a violation"
    }
    return $count
}

# Parse the arguments
set corners {}
set final ""
set final_report ""
set drc_reports {}
for {set k 0} {$k < [llength $argv]} {incr k} {
    set option [lindex $argv $k]
    switch -- $option {
        --corner {
            if {$k + 2 >= [llength $argv]} {
                usage
            }
            set name [lindex $argv [incr k]]
            if {![regexp {^\w+$} $name] || [dict exists $corners $name]} {
                fail "bad or repeated corner name '$name'"
            }
            dict set corners $name [lindex $argv [incr k]]
        }
        --final {
            if {$k + 2 >= [llength $argv]} {
                usage
            }
            set final [lindex $argv [incr k]]
            set final_report [lindex $argv [incr k]]
        }
        --drc {
            if {$k + 1 >= [llength $argv]} {
                usage
            }
            lappend drc_reports [lindex $argv [incr k]]
        }
        default {
            usage
        }
    }
}
if {[dict size $corners] == 0 || $final eq ""} {
    usage
}

# Take the worst slack over the corners
set period ""
set setup ""
set hold ""
set lines {}
dict for {name path} $corners {
    set timing [read_corner $name $path]
    puts stderr "results.tcl: $name: setup [dict get $timing setup] ns, hold [dict get $timing hold] ns"
    if {$period eq ""} {
        set period [dict get $timing period]
    } elseif {[dict get $timing period] != $period} {
        fail "corner $name has a period of [dict get $timing period] ns, the first corner $period ns"
    }
    if {$setup eq "" || [dict get $timing setup] < $setup} {
        set setup [dict get $timing setup]
    }
    if {$hold eq "" || [dict get $timing hold] < $hold} {
        set hold [dict get $timing hold]
    }
    lappend lines "setup_slack_${name}_ns = [dict get $timing setup]"
    lappend lines "hold_slack_${name}_ns = [dict get $timing hold]"
}

# Read the final check
set summary [read_summary $final {violations cells cell_area_um2}]
set marked [require_count $final violations [dict get $summary violations]]
set cells [require_count $final cells [dict get $summary cells]]
set area [require_number $final cell_area_um2 [dict get $summary cell_area_um2]]

# Check the final report against its marker count
set violations [count_violations $final_report]
if {$violations != $marked} {
    fail "$final_report lists $violations violations, $final counts $marked"
}
puts stderr "results.tcl: $final_report: $violations violations"

# Take the most violations over the reports
foreach report $drc_reports {
    set count [count_violations $report]
    puts stderr "results.tcl: $report: $count violations"
    set violations [expr {max($violations, $count)}]
}

puts "period_ns = $period"
puts "setup_slack_ns = $setup"
puts "hold_slack_ns = $hold"
puts "route_violations = $violations"
puts [join $lines "\n"]
puts "cell_count = $cells"
puts "cell_area_um2 = $area"
