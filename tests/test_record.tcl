# Record script tests

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
puts "scratch folder $scratch"

# Run the record script and split its outcome
proc run_record {arguments} {
    lassign [run_command [list [info nameofexecutable] [file join $::root scripts record.tcl] {*}$arguments]] \
        status stdout_text stderr_text
    return [dict create status $status figures {} stderr $stderr_text]
}

# Inputs that must fail before any simulation
expect_failure "no run folder" [run_record {}]
expect_failure "run folder with no model card" [run_record [list --run $scratch --work $scratch]]
write_lines [file join $scratch header.spice] {{* tt}}
write_lines [file join $scratch velsense_model.inc] {{.model velsense_card velsense_model gain=8}}
expect_failure "missing sequencer" \
    [run_record [list --run $scratch --work $scratch --sequencer [file join $scratch none.vvp]]]
expect_failure "samples not a number" \
    [run_record [list --run $scratch --work $scratch --sequencer [file join $scratch header.spice] --samples many]]
expect_failure "period too short for the reset" \
    [run_record [list --run $scratch --work $scratch --sequencer [file join $scratch header.spice] --period 2e-6]]
expect_failure "amplitude not a number" \
    [run_record [list --run $scratch --work $scratch --sequencer [file join $scratch header.spice] --amplitude big]]
expect_failure "unknown option" [run_record [list --run $scratch --rate 250k]]

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
