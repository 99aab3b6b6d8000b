# Loop stability measurement

proc fail {message} {
    puts stderr "loop.tcl: error: $message"
    exit 1
}

source [file join [file dirname [info script]] wrdata.tcl]

# Wrap a phase step into (-180, 180] degrees
proc wrap_degrees {angle} {
    while {$angle > 180.0} {
        set angle [expr {$angle - 360.0}]
    }
    while {$angle <= -180.0} {
        set angle [expr {$angle + 360.0}]
    }
    return $angle
}

# Measure one AC file
proc measure_file {path} {
    set data [read_wrdata $path {frequency tre tim hmag}]
    set frequency [dict get $data frequency]
    set real_part [dict get $data tre]
    set imaginary_part [dict get $data tim]
    set closed_loop [dict get $data hmag]
    set rows [llength $frequency]
    puts stderr "loop.tcl: read $rows rows from $path"

    # Check the sweep and the low-frequency loop gain
    if {[lindex $frequency 0] <= 0} {
        fail "$path starts at a frequency of 0 or below"
    }
    for {set k 1} {$k < $rows} {incr k} {
        if {[lindex $frequency $k] <= [lindex $frequency $k-1]} {
            fail "$path frequency does not increase at data row [expr {$k + 1}]"
        }
    }
    foreach value $closed_loop {
        if {$value <= 0} {
            fail "$path has a closed-loop magnitude of 0 or below"
        }
    }
    set magnitude {}
    foreach re $real_part im $imaginary_part {
        lappend magnitude [expr {hypot($re, $im)}]
    }
    if {[lindex $magnitude 0] < 1.0} {
        fail "$path has |T| = [format %.4g [lindex $magnitude 0]] at the lowest frequency, below 1"
    }
    if {[lindex $real_part 0] <= 0} {
        fail "$path has T with a real part of 0 or below at the lowest frequency (injection sign?)"
    }

    # Unwrap the phase from its low-frequency value
    set phase {}
    set previous_raw 0.0
    set unwrapped 0.0
    foreach re $real_part im $imaginary_part {
        set raw [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        set unwrapped [expr {$unwrapped + [wrap_degrees [expr {$raw - $previous_raw}]]}]
        set previous_raw $raw
        lappend phase $unwrapped
    }

    # Take the least margin over every fall of |T| through 1
    set pm ""
    set ugf ""
    for {set k 1} {$k < $rows} {incr k} {
        set m0 [lindex $magnitude $k-1]
        set m1 [lindex $magnitude $k]
        if {$m0 >= 1.0 && $m1 < 1.0} {
            set fraction [expr {log($m0) / (log($m0) - log($m1))}]
            set f0 [lindex $frequency $k-1]
            set f1 [lindex $frequency $k]
            set crossing [expr {$f0 * pow($f1 / $f0, $fraction)}]
            set p0 [lindex $phase $k-1]
            set p1 [lindex $phase $k]
            set margin [expr {180.0 + $p0 + ($p1 - $p0) * $fraction}]
            if {$pm eq "" || $margin < $pm} {
                set pm $margin
                set ugf $crossing
            }
        }
    }
    if {$pm eq ""} {
        fail "$path: |T| never falls through 1"
    }

    # Compare the closed-loop peak with the lowest frequency
    set reference [lindex $closed_loop 0]
    set peak $reference
    foreach value $closed_loop {
        set peak [expr {max($peak, $value)}]
    }
    set peaking [expr {20.0 * log10($peak / $reference)}]

    return [list $pm $ugf $peaking]
}

# Collect the files
if {[llength $argv] == 0} {
    fail "usage: loop.tcl FILE \[FILE ...\]"
}
set paths {}
foreach argument $argv {
    if {[string match -* $argument]} {
        fail "unknown option $argument"
    }
    # Take a relative name from the run folder
    if {[file pathtype $argument] ne "absolute" && [info exists env(SIGNOFF_DIR)]} {
        set argument [file join $env(SIGNOFF_DIR) $argument]
    }
    lappend paths $argument
}

# Keep the worst of every file
set worst_pm ""
set worst_ugf ""
set worst_peaking ""
foreach path $paths {
    lassign [measure_file $path] pm ugf peaking
    puts stderr [format "loop.tcl: %s pm %.3f deg at %.4f MHz, peaking %.4f dB" \
        [file tail $path] $pm [expr {$ugf / 1e6}] $peaking]
    if {$worst_pm eq "" || $pm < $worst_pm} {
        set worst_pm $pm
    }
    if {$worst_ugf eq "" || $ugf < $worst_ugf} {
        set worst_ugf $ugf
    }
    if {$worst_peaking eq "" || $peaking > $worst_peaking} {
        set worst_peaking $peaking
    }
}

puts [format "pm_deg = %.4f" $worst_pm]
puts [format "ugf_mhz = %.6f" [expr {$worst_ugf / 1e6}]]
puts [format "peaking_db = %.4f" $worst_peaking]
