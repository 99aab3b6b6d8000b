# Sequencer logic bench

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "seq: error: $message"
    exit 1
}

source [file join [file dirname [info script]] options.tcl]

# Read the options
if {[info exists env(SIGNOFF_DIR)]} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build seq bench]
}
set options [dict create \
    --work $work \
    --rtl [file join $root rtl velsense_seq.sv] \
    --bench [file join $root benches seq_tb.sv] \
    --reset [file join $root benches seq_reset_tb.sv]]
set options [parse_options $options $argv "options come in pairs: $argv"]
set work [dict get $options --work]
file mkdir $work

# Compile and run one testbench, and return the lines that it printed
proc simulate {name top sources work} {
    foreach source $sources {
        if {![file isfile $source] || ![file readable $source]} {
            fail "$name: cannot read $source"
        }
    }
    set binary [file join $work $name.vvp]
    set log [file join $work $name.log]
    file delete -force $binary $log

    puts "seq: compiling $name"
    flush stdout
    if {[catch {exec iverilog -g2012 -o $binary -s $top {*}$sources 2>@1} message]} {
        fail "$name: iverilog failed: $message"
    }

    puts "seq: running $name"
    flush stdout
    set status [catch {exec vvp -n $binary > $log 2>@1} message options]
    set channel [open $log]
    set lines [split [string trimright [read $channel]] "\n"]
    close $channel
    foreach line $lines {
        puts "  $line"
    }
    if {$status} {
        fail "$name: vvp failed: $message"
    }
    return $lines
}

# Take the one summary line of a testbench
proc summary {name lines prefix pattern} {
    set found [lsearch -all -inline -glob $lines "$prefix*"]
    if {[llength $found] != 1} {
        fail "$name: expected one line starting '$prefix', found [llength $found]"
    }
    set line [lindex $found 0]
    if {![regexp "^$pattern\$" $line -> count checks]} {
        fail "$name: cannot read '$line'"
    }
    if {$checks == 0} {
        fail "$name: no checks were made"
    }
    return [list $count $checks]
}

# Run the self-checking bench and the reset test
set rtl [dict get $options --rtl]
set bench_lines [simulate seq_tb velsense_seq_tb [list $rtl [dict get $options --bench]] $work]
lassign [summary seq_tb $bench_lines "seq_tb done:" \
    {seq_tb done: (\d+) failures in (\d+) checks}] failures bench_checks
set reset_lines [simulate seq_reset_tb velsense_seq_reset_tb [list $rtl [dict get $options --reset]] $work]
lassign [summary seq_reset_tb $reset_lines "seq_reset_tb done:" \
    {seq_reset_tb done: (\d+) unknown outputs in (\d+) checks}] unknown reset_checks

puts "seq: $bench_checks checks in the bench, $reset_checks in the reset test"
puts "failures = $failures"
puts "unknown_outputs = $unknown"
