# velsense_seq through the OpenROAD flow

set sources [file dirname [file normalize [info script]]]
set root [file dirname $sources]

proc fail {message} {
    puts stderr "run.tcl: error: $message"
    exit 1
}

proc progress {message} {
    puts stderr "run.tcl: $message"
    flush stderr
}

# Run a command with its output in a log, and show the log's end if it fails
proc run_logged {log command} {
    set start [clock milliseconds]
    if {[catch {exec {*}$command > $log 2>@1} message]} {
        set channel [open $log]
        set lines [split [string trimright [read $channel]] "\n"]
        close $channel
        puts stderr [join [lrange $lines end-30 end] "\n"]
        fail "[lindex $command 0] failed ($message), log in $log"
    }
    progress [format "  done in %.0f s, log in %s" [expr {([clock milliseconds] - $start) / 1000.0}] $log]
}

# Pick the work folder
set work ""
if {[llength $argv] == 2 && [lindex $argv 0] eq "--work"} {
    set work [file normalize [lindex $argv 1]]
} elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
} elseif {[llength $argv] == 0} {
    set work [file join $root build flow]
} else {
    fail "usage: tclsh flow/run.tcl ?--work FOLDER?"
}
if {[string first $work/ $root/] == 0
        || ([string first $root/ $work/] == 0 && [string first [file join $root build]/ $work/] != 0)} {
    fail "the work folder $work would hold sources; use one under build/"
}

# Check the tools and the kit
foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on PATH"
    }
}
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set liberty_dir [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set rules_dir [file join $env(PDK_ROOT) sky130A libs.tech openlane]
set corners [list \
    slow [file join $liberty_dir sky130_fd_sc_hd__ss_100C_1v60.lib] [file join $rules_dir rules.openrcx.sky130A.max.calibre] \
    fast [file join $liberty_dir sky130_fd_sc_hd__ff_n40C_1v95.lib] [file join $rules_dir rules.openrcx.sky130A.min.calibre]]
foreach {name liberty rules} [list flow [file join $env(FLOW_HOME) Makefile] [file join $sources config.mk] {*}$corners] {
    foreach file [list $liberty $rules] {
        if {![file isfile $file]} {
            fail "$file is missing"
        }
    }
}

# Start from an empty work folder
file delete -force $work
file mkdir $work
progress "work folder $work"

# Run the stock flow
# Yosys's abc can hang with a long TMPDIR, so it gets /tmp.
set env(TMPDIR) /tmp
set results [file join $work results sky130hd velsense_seq base]
set reports [file join $work reports sky130hd velsense_seq base]
progress "running the OpenROAD flow on velsense_seq"
run_logged [file join $work flow.log] [list make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $sources config.mk] WORK_HOME=$work]
foreach file [list [file join $results 6_final.odb] [file join $reports 5_route_drc.rpt]] {
    if {![file isfile $file]} {
        fail "the flow left no $file"
    }
}

# Time each corner on its own
set arguments {}
foreach {name liberty rules} $corners {
    progress "timing the $name corner"
    set env(FLOW_CORNER) $name
    set env(FLOW_LIBERTY) $liberty
    set env(FLOW_RC_RULES) $rules
    set env(FLOW_ODB) [file join $results 6_final.odb]
    set env(FLOW_SDC) [file join $sources velsense_seq.sdc]
    set env(FLOW_SUMMARY) [file join $work $name.summary]
    run_logged [file join $work $name.log] [list openroad -no_init -threads 1 -exit [file join $sources time_corner.tcl]]
    lappend arguments --corner $name $env(FLOW_SUMMARY)
}

# Check the routed database
progress "checking the final routing"
set env(FLOW_DRC) [file join $work final_drc.rpt]
set env(FLOW_SUMMARY) [file join $work final.summary]
run_logged [file join $work final.log] [list openroad -no_init -threads 1 -exit [file join $sources check_final.tcl]]
lappend arguments --final $env(FLOW_SUMMARY) $env(FLOW_DRC) --drc [file join $reports 5_route_drc.rpt]

# Print the figures
if {[catch {exec [info nameofexecutable] [file join $sources results.tcl] {*}$arguments 2>@ stderr} figures]} {
    fail "results.tcl failed: $figures"
}
puts $figures
