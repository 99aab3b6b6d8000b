# Sequencer logic bench tests

source [file join [file dirname [file normalize [info script]]] testlib.tcl]

# Write a stand-in testbench that prints the given lines and ends as told
proc write_bench {name top lines {ending {$finish;}}} {
    set body {}
    foreach line $lines {
        lappend body "        \$display(\"$line\");"
    }
    set path [file join $::scratch $name.sv]
    set channel [open $path w]
    puts $channel "module $top;
    initial begin
[join $body "\n"]
        $ending
    end
endmodule"
    close $channel
    return $path
}

proc bench_file {name lines {ending {$finish;}}} {
    return [write_bench $name velsense_seq_tb $lines $ending]
}

proc reset_file {name lines {ending {$finish;}}} {
    return [write_bench $name velsense_seq_reset_tb $lines $ending]
}

proc run_seq {bench reset args} {
    return [run_tool seq.tcl [list --work $::scratch --bench $bench --reset $reset {*}$args]]
}

# Stream only the figures, since the tool echoes the simulation output
proc figures_only {result} {
    dict set result stray [lsearch -all -inline -not -regexp [dict get $result stray] {^(seq: |  )}]
    return $result
}

puts "scratch folder $scratch"
set good_reset [reset_file good_reset {"seq_reset_tb done: 0 unknown outputs in 40 checks"}]
set good_bench [bench_file good_bench {"seq_tb done: 0 failures in 300 checks"}]

# Counts read from stand-in benches, unequal in both orders
set bench [bench_file counts_bench {"case one: ok" "seq_tb done: 3 failures in 12 checks"}]
set reset [reset_file counts_reset {"seq_reset_tb done: 5 unknown outputs in 9 checks"}]
expect_figures "3 failures, 5 unknown outputs" [figures_only [run_seq $bench $reset]] \
    {failures 3 0 unknown_outputs 5 0}
set bench [bench_file counts_bench {"seq_tb done: 5 failures in 12 checks"}]
set reset [reset_file counts_reset {"seq_reset_tb done: 3 unknown outputs in 9 checks"}]
expect_figures "5 failures, 3 unknown outputs" [figures_only [run_seq $bench $reset]] \
    {failures 5 0 unknown_outputs 3 0}

# The real benches around the sequencer
expect_figures "sequencer benches" [figures_only [run_tool seq.tcl [list --work $scratch]]] \
    {failures 0 0 unknown_outputs 0 0}

# Missing inputs
expect_failure "missing bench" [run_seq [file join $scratch absent.sv] $good_reset]
expect_failure "missing reset test" [run_seq $good_bench [file join $scratch absent.sv]]
expect_failure "missing RTL" [run_seq $good_bench $good_reset --rtl [file join $scratch absent.sv]]
expect_failure "unknown option" [run_seq $good_bench $good_reset --corner tt]
expect_failure "option without a value" [run_seq $good_bench $good_reset --rtl]

# Broken simulations
set path [file join $scratch syntax.sv]
write_lines $path {"module velsense_seq_tb;" "  initial begin $display(\"x\") end" "endmodule"}
expect_failure "bench does not compile" [run_seq $path $good_reset]
expect_failure "bench crashes before its summary" \
    [run_seq [bench_file crash {"case one: ok"} {$fatal(1, "crash");}] $good_reset]
expect_failure "bench crashes after its summary" \
    [run_seq [bench_file crash_late {"seq_tb done: 0 failures in 300 checks"} {$fatal(1, "crash");}] $good_reset]
expect_failure "reset test crashes" \
    [run_seq $good_bench [reset_file reset_crash {"reset released"} {$fatal(1, "crash");}]]

# Missing or garbled summaries
expect_failure "bench without a summary" [run_seq [bench_file silent {"case one: ok"}] $good_reset]
expect_failure "reset test without a summary" [run_seq $good_bench [reset_file silent_reset {"reset released"}]]
foreach {label line} {
    "count not a number" "seq_tb done: 3x failures in 12 checks"
    "count missing" "seq_tb done: failures in 12 checks"
    "negative count" "seq_tb done: -1 failures in 12 checks"
    "trailing text" "seq_tb done: 0 failures in 12 checks, 4 skipped"
    "no checks made" "seq_tb done: 0 failures in 0 checks"
} {
    expect_failure "bench summary, $label" [run_seq [bench_file garbled [list $line]] $good_reset]
}
expect_failure "two bench summaries" [run_seq [bench_file twice \
    {"seq_tb done: 0 failures in 300 checks" "seq_tb done: 2 failures in 300 checks"}] $good_reset]
expect_failure "reset summary garbled" \
    [run_seq $good_bench [reset_file garbled_reset {"seq_reset_tb done: 0 unknown in 40 checks"}]]
expect_failure "reset summary in the bench's form" \
    [run_seq $good_bench [reset_file wrong_reset {"seq_tb done: 0 failures in 40 checks"}]]

file delete -force $scratch
puts "test_seq.tcl: $passed passed, $failed failed"
exit [expr {$failed > 0}]
