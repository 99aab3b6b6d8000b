# Sampled sine analysis tests

source [file join [file dirname [file normalize [info script]]] testlib.tcl]
puts "scratch folder $scratch"

# Write samples of VREF + 8 vin with chosen harmonics and one sample error
proc write_samples {path args} {
    set setting [dict merge {
        count 256 cycles 7 interval 4e-6 amplitude 0.055 harmonics {} error_index -1 error 0.0
    } $args]
    dict with setting {}
    set lines [list "index time vin vref held"]
    for {set k 0} {$k < $count} {incr k} {
        set phase [expr {2.0 * acos(-1) * $cycles * $k / $count + 0.3}]
        set vin [expr {$amplitude * sin($phase)}]
        set vref 0.9
        set held [expr {$vref + 8.0 * $vin}]
        foreach {order level_dbc} $harmonics {
            set held [expr {$held + 8.0 * $amplitude * pow(10.0, $level_dbc / 20.0) * sin($order * $phase)}]
        }
        if {$k == $error_index} {
            set held [expr {$held + $error}]
        }
        lappend lines [format "%d %.9e %.9e %.9e %.9e" $k [expr {3.06e-6 + $k * $interval}] $vin $vref $held]
    }
    return [write_lines $path $lines]
}

# A pure sine
set file [write_samples [file join $scratch pure.txt]]
expect_figures "pure sine" [run_tool spectrum.tcl [list --file $file --cycles 7]] \
    [list sample_rate_khz 250 1e-6 sine_khz [expr {7 * 250.0 / 256}] 1e-6 worst_error_mv 0 1e-6 \
        fundamental_mv 440 1e-4]

# Harmonic levels, the larger one in either order
set file [write_samples [file join $scratch third.txt] harmonics {3 -60}]
expect_figures "third harmonic at -60 dBc" [run_tool spectrum.tcl [list --file $file --cycles 7]] \
    {harmonic_dbc -60 0.01 harmonic_order 3 0}
set file [write_samples [file join $scratch second.txt] harmonics {2 -40 3 -50}]
expect_figures "second above third" [run_tool spectrum.tcl [list --file $file --cycles 7]] \
    {harmonic_dbc -40 0.01 harmonic_order 2 0}
set file [write_samples [file join $scratch third_above.txt] harmonics {2 -50 3 -40}]
expect_figures "third above second" [run_tool spectrum.tcl [list --file $file --cycles 7]] \
    {harmonic_dbc -40 0.01 harmonic_order 3 0}

# A harmonic that folds past Nyquist: 5 x 31 = 155 lands on bin 101
set file [write_samples [file join $scratch folded.txt] cycles 31 harmonics {5 -70}]
expect_figures "folded fifth harmonic" [run_tool spectrum.tcl [list --file $file --cycles 31]] \
    {harmonic_dbc -70 0.01 harmonic_order 5 0}

# Sample errors of either sign, and a gain other than 8
set file [write_samples [file join $scratch low.txt] error_index 40 error -2e-3]
expect_figures "sample 2 mV low" [run_tool spectrum.tcl [list --file $file --cycles 7]] \
    {worst_error_mv 2 1e-6 worst_error_index 40 0}
set file [write_samples [file join $scratch high.txt] error_index 200 error 1e-3]
expect_figures "sample 1 mV high" [run_tool spectrum.tcl [list --file $file --cycles 7]] \
    {worst_error_mv 1 1e-6 worst_error_index 200 0}
set file [write_samples [file join $scratch pure.txt]]
expect_figures "judged at a gain of 4" [run_tool spectrum.tcl [list --file $file --cycles 7 --gain 4]] \
    [list worst_error_mv [expr {4e3 * 0.055}] 0.01]

# Inputs that must fail
set file [write_samples [file join $scratch even.txt] cycles 8]
expect_failure "cycles sharing a factor with the count" [run_tool spectrum.tcl [list --file $file --cycles 8]]
set file [write_samples [file join $scratch pure.txt]]
expect_failure "no --cycles" [run_tool spectrum.tcl [list --file $file]]
expect_failure "missing file" [run_tool spectrum.tcl [list --file [file join $scratch none.txt] --cycles 7]]
set lines [read_lines $file]
write_lines [file join $scratch garbled.txt] [lreplace $lines 10 10 "9 3.6e-05 0.01 0.9 garbled"]
expect_failure "garbled sample" [run_tool spectrum.tcl [list --file [file join $scratch garbled.txt] --cycles 7]]
write_lines [file join $scratch skipped.txt] [lreplace $lines 10 10]
expect_failure "a missing strobe" [run_tool spectrum.tcl [list --file [file join $scratch skipped.txt] --cycles 7]]
write_lines [file join $scratch noheld.txt] [lmap line $lines {lrange $line 0 3}]
expect_failure "no held column" [run_tool spectrum.tcl [list --file [file join $scratch noheld.txt] --cycles 7]]

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
