# Flow figure tests

source [file join [file dirname [file normalize [info script]]] testlib.tcl]

set reader [file join .. flow results.tcl]

# Write a corner summary as time_corner.tcl does
proc write_corner {name args} {
    set setting [dict merge {
        liberty sky130_fd_sc_hd__ss_100C_1v60.lib rc_rules rules.openrcx.sky130A.max.calibre
        clocks 1 period_ns 20.0000 endpoints 44 setup_slack_ns 12.5000 hold_slack_ns 0.3000
        setup_warnings 0
    } $args]
    set lines [list "corner [expr {[dict exists $setting corner] ? [dict get $setting corner] : $name}]"]
    foreach key {liberty rc_rules clocks period_ns endpoints setup_slack_ns hold_slack_ns setup_warnings} {
        foreach value [dict get $setting $key] {
            lappend lines "$key $value"
        }
    }
    return [write_lines [file join $::scratch $name.summary] $lines]
}

# Write a final summary and its DRC report with a number of violations
proc write_final {violations args} {
    set setting [dict merge [list violations $violations cells 125 cell_area_um2 1330.03] $args]
    set lines {}
    dict for {key value} $setting {
        lappend lines "$key $value"
    }
    write_lines [file join $::scratch final.summary] $lines
    return [list [file join $::scratch final.summary] [write_drc final_drc.rpt $violations]]
}

# Write a DRC report in the detailed router's layout
proc write_drc {name count} {
    set lines {}
    for {set k 0} {$k < $count} {incr k} {
        lappend lines "violation type: [expr {$k % 2 ? "Short" : "Metal Spacing"}]"
        lappend lines "\tsrcs: net:_0${k}_ net:clknet_1_0__leaf_clk"
        lappend lines "\tbbox = ([expr {7.045 + $k}], 36.4650) - (7.2150, 36.6350) on Layer met1"
    }
    return [write_lines [file join $::scratch $name] $lines]
}

proc run_reader {arguments} {
    return [run_tool $::reader $arguments]
}

puts "scratch folder $scratch"

# Known figures from two corners
set slow [write_corner slow setup_slack_ns 12.7690 hold_slack_ns 0.8033]
set fast [write_corner fast setup_slack_ns 14.9848 hold_slack_ns 0.2189]
set final [write_final 0]
set flow_drc [write_drc flow_drc.rpt 0]
expect_figures "slow and fast corners" \
    [run_reader [list --corner slow $slow --corner fast $fast --final {*}$final --drc $flow_drc]] \
    {period_ns 20 1e-9 setup_slack_ns 12.769 1e-9 hold_slack_ns 0.2189 1e-9 route_violations 0 0
     setup_slack_slow_ns 12.769 1e-9 hold_slack_fast_ns 0.2189 1e-9 cell_count 125 0 cell_area_um2 1330.03 1e-9}

# Worst slack from either corner, in both orders
foreach {label slow_values fast_values setup hold} {
    "slow worse in setup, fast in hold" {1.5 0.9} {3.0 0.4} 1.5 0.4
    "fast worse in setup, slow in hold" {3.0 0.4} {1.5 0.9} 1.5 0.4
} {
    set slow [write_corner slow setup_slack_ns [lindex $slow_values 0] hold_slack_ns [lindex $slow_values 1]]
    set fast [write_corner fast setup_slack_ns [lindex $fast_values 0] hold_slack_ns [lindex $fast_values 1]]
    foreach order [list [list slow $slow fast $fast] [list fast $fast slow $slow]] {
        set arguments {}
        foreach {name path} $order {
            lappend arguments --corner $name $path
        }
        expect_figures "$label, [lindex $order 0] first" [run_reader [concat $arguments --final $final]] \
            [list setup_slack_ns $setup 1e-9 hold_slack_ns $hold 1e-9]
    }
}

# Negative slack keeps its sign
set slow [write_corner slow setup_slack_ns -0.2500 hold_slack_ns 0.1000]
set fast [write_corner fast setup_slack_ns 2.0000 hold_slack_ns -0.0400]
expect_figures "negative slack" [run_reader [list --corner slow $slow --corner fast $fast --final {*}$final]] \
    {setup_slack_ns -0.25 1e-9 hold_slack_ns -0.04 1e-9}

# Violations from either report, in both orders
set slow [write_corner slow]
foreach {label own flow expected} {
    "three in the final check" 3 0 3
    "two in the router's report" 0 2 2
    "one and four" 1 4 4
    "four and one" 4 1 4
} {
    set final [write_final $own]
    set flow_drc [write_drc flow_drc.rpt $flow]
    expect_figures "violations, $label" [run_reader [list --corner slow $slow --final {*}$final --drc $flow_drc]] \
        [list route_violations $expected 0]
}

# Broken summaries
set good_fast [write_corner fast]
set final [write_final 0]
foreach {label setting} {
    "corner name swapped" {corner slow}
    "garbled slack" {setup_slack_ns 14.9x848}
    "nan slack" {hold_slack_ns nan}
    "infinite slack from an unconstrained design" {setup_slack_ns 1.0000e+30}
    "no clock" {clocks 0 period_ns {}}
    "two periods for one clock" {period_ns {20.0000 10.0000}}
    "no endpoint" {endpoints 0}
    "check_setup found problems" {setup_warnings 2}
    "other period than the slow corner" {period_ns 10.0000}
} {
    set fast [write_corner fast {*}$setting]
    expect_failure "fast summary, $label" \
        [run_reader [list --corner slow $slow --corner fast $fast --final {*}$final]]
}
set good_lines [read_lines $good_fast]
foreach {label lines} [list \
    "missing hold slack" [lsearch -all -inline -not $good_lines hold_slack_ns*] \
    "hold slack twice" [concat $good_lines [list "hold_slack_ns 0.5000"]] \
    "unknown key" [concat $good_lines [list "max_slew 0.1"]] \
    "three fields" [lreplace $good_lines [lsearch $good_lines setup_slack_ns*] [lsearch $good_lines setup_slack_ns*] \
        "setup_slack_ns 12.5 ns"] \
    "empty file" {} \
] {
    set fast [write_lines [file join $scratch fast.summary] $lines]
    expect_failure "fast summary, $label" \
        [run_reader [list --corner slow $slow --corner fast $fast --final {*}$final]]
}
expect_failure "missing corner summary" \
    [run_reader [list --corner slow $slow --corner fast [file join $scratch absent.summary] --final {*}$final]]

# Broken DRC reports and final summary
set final [write_final 2]
set final_summary [lindex $final 0]
set good_lines [read_lines [lindex $final 1]]
foreach {label lines} [list \
    "garbled bbox" [lreplace $good_lines 2 2 "\tbbox = (7.0450, 36.4650) - (7.2150 on Layer met1"] \
    "cut after a violation type" [lrange $good_lines 0 3] \
    "stray line" [linsert $good_lines 0 "Number of violations = 2"] \
] {
    set report [write_lines [file join $scratch final_drc.rpt] $lines]
    expect_failure "final DRC report, $label" [run_reader [list --corner slow $slow --final $final_summary $report]]
}
set report [write_drc final_drc.rpt 1]
expect_failure "final DRC report disagrees with the marker count" \
    [run_reader [list --corner slow $slow --final $final_summary $report]]
expect_failure "missing final DRC report" \
    [run_reader [list --corner slow $slow --final $final_summary [file join $scratch absent.rpt]]]
set final [write_final 0]
expect_failure "missing router DRC report" \
    [run_reader [list --corner slow $slow --final {*}$final --drc [file join $scratch absent.rpt]]]
set final [write_final 0 cells 12x]
expect_failure "garbled cell count" [run_reader [list --corner slow $slow --final {*}$final]]
expect_failure "no final summary" [run_reader [list --corner slow $slow]]
expect_failure "no corner" [run_reader [list --final {*}[write_final 0]]]

file delete -force $scratch
puts "test_flow.tcl: $passed passed, $failed failed"
exit [expr {$failed > 0}]
