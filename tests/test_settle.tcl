# Wake measurement tests

source [file join [file dirname [file normalize [info script]]] testlib.tcl]

# Write a synthetic wake in ngspice wrdata layout
proc write_wake {path args} {
    set setting [dict merge {
        vin 0.06 gain 8.0 shape exponential tau 100e-9 zeta 0.3 natural 5e6 dip 0.02
        edge 20e-6 length 13e-6 run_at 150e-9 columns {time out vref en pbias idd run}
    } $args]
    dict with setting {}
    set amplitude [expr {$gain * $vin}]
    set start [expr {$edge + 1e-9}]
    set stop [expr {$edge + $length}]

    # Build the grid, fine around the wake
    set grid {}
    for {set k 0} {$k * 100e-9 < min($edge, $stop) - 1e-12} {incr k} {
        lappend grid [expr {$k * 100e-9}]
    }
    for {set k 0} {$k <= 6000 && $edge + $k * 0.5e-9 <= $stop} {incr k} {
        lappend grid [expr {$edge + $k * 0.5e-9}]
    }
    for {set k 1} {$edge + 3e-6 + $k * 10e-9 <= $stop} {incr k} {
        lappend grid [expr {$edge + 3e-6 + $k * 10e-9}]
    }

    set sigma [expr {$zeta * 2 * acos(-1) * $natural}]
    set damped [expr {2 * acos(-1) * $natural * sqrt(1 - $zeta * $zeta)}]
    set channel [open $path w]
    puts $channel [join [lmap name $columns {format " %-15s" $name}] ""]
    foreach time $grid {
        set s [expr {$time - $start}]
        set vref 0.9

        # Drop EN at 5 us and raise it over 2 ns at the edge
        if {$time < 5e-6} {
            set en 1.8
        } elseif {$time < $edge} {
            set en 0.0
        } else {
            set en [expr {min(1.8, 1.8 * ($time - $edge) / 2e-9)}]
        }

        if {$shape eq "flat"} {
            set out [expr {$vref + $amplitude}]
        } elseif {$s <= 0} {
            set out $vref
        } elseif {$shape eq "exponential"} {
            set out [expr {$vref + $amplitude * (1 - exp(-$s / $tau))}]
        } elseif {$shape eq "ringing"} {
            set error [expr {exp(-$sigma * $s) * (cos($damped * $s) + $sigma / $damped * sin($damped * $s))}]
            set out [expr {$vref + $amplitude * (1 - $error)}]
        } elseif {$shape eq "dip"} {
            set direction [expr {$amplitude > 0 ? -1.0 : 1.0}]
            if {$s < 50e-9} {
                set out [expr {$vref + $direction * $dip * $s / 50e-9}]
            } elseif {$s < 100e-9} {
                set out [expr {$vref + $direction * $dip * (100e-9 - $s) / 50e-9}]
            } else {
                set out [expr {$vref + $amplitude * (1 - exp(-($s - 100e-9) / $tau))}]
            }
        }

        if {$s <= 0} {
            set pbias 1.8
            set idd -50e-9
            set run 0.0
        } else {
            # RUN rises run_at after EN
            set run [expr {$s > $run_at ? 1.8 : 0.0}]
            set pbias [expr {0.7 + 1.1 * exp(-$s / 40e-9)}]
            set idd [expr {-(210e-6 + 800e-6 * ($s / 20e-9) * exp(1 - $s / 20e-9))}]
        }

        set row {}
        foreach name $columns {
            append row [format " %.8e" [set $name]]
        }
        puts $channel "$row "
    }
    close $channel
    return $path
}

# Find the last exit of an underdamped step from the band, from its closed form
proc ringing_settle {amplitude zeta natural band} {
    set sigma [expr {$zeta * 2 * acos(-1) * $natural}]
    set damped [expr {2 * acos(-1) * $natural * sqrt(1 - $zeta * $zeta)}]
    set n 0
    while {abs($amplitude) * exp(-$sigma * ($n + 1) * acos(-1) / $damped) > $band} {
        incr n
    }
    set low [expr {$n * acos(-1) / $damped}]
    set high [expr {$low + 0.5 * acos(-1) / $damped}]
    for {set k 0} {$k < 200} {incr k} {
        set middle [expr {($low + $high) / 2}]
        set error [expr {abs($amplitude) * exp(-$sigma * $middle) \
            * abs(cos($damped * $middle) + $sigma / $damped * sin($damped * $middle))}]
        if {$error > $band} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

set t_en_ns 20001.0
set warmup_ns [expr {40 * log(1.1 / 0.01)}]
set idd_ua 1010.0
puts "scratch folder $scratch"

# Exponential settling, both signs
foreach vin {0.06 -0.06} {
    set file [write_wake [file join $scratch exponential.txt] vin $vin]
    set settle [expr {100 * log(8 * abs($vin) / 1e-3)}]
    expect_figures "exponential vin $vin" [run_tool settle.tcl [list --file $file --vin $vin]] \
        [list t_en_ns $t_en_ns 0.01 settle_ns $settle [expr {0.005 * $settle}] excursion_mv 0 1e-3 \
            warmup_ns $warmup_ns [expr {0.005 * $warmup_ns}] peak_idd_ua $idd_ua 0.1]
}

# Input from the environment and file relative to the run folder
set env(SIGNOFF_DIR) $scratch
set env(SIGNOFF_VIN) -0.045
write_wake [file join $scratch environment.txt] vin -0.045
set settle [expr {100 * log(0.36 / 1e-3)}]
expect_figures "SIGNOFF_VIN and SIGNOFF_DIR" [run_tool settle.tcl {--file environment.txt}] \
    [list settle_ns $settle [expr {0.005 * $settle}]]
unset env(SIGNOFF_DIR) env(SIGNOFF_VIN)

# Band and EN threshold options
set file [write_wake [file join $scratch exponential.txt] vin 0.06]
set settle [expr {100 * log(0.48 / 2e-3)}]
expect_figures "band of 2 mV" [run_tool settle.tcl [list --file $file --vin 0.06 --band 2e-3]] \
    [list settle_ns $settle [expr {0.005 * $settle}]]
expect_figures "EN threshold from --vdd 1.2" [run_tool settle.tcl [list --file $file --vin 0.06 --vdd 1.2]] \
    [list t_en_ns [expr {20000 + 2.0 / 3.0}] 0.01]

# Ringing second-order response, both signs
set overshoot [expr {480 * exp(-acos(-1) * 0.3 / sqrt(1 - 0.09))}]
foreach vin {0.06 -0.06} {
    set file [write_wake [file join $scratch ringing.txt] vin $vin shape ringing]
    set settle [expr {1e9 * [ringing_settle [expr {8 * $vin}] 0.3 5e6 1e-3]}]
    expect_figures "ringing vin $vin" [run_tool settle.tcl [list --file $file --vin $vin]] \
        [list settle_ns $settle [expr {0.005 * $settle}] excursion_mv $overshoot [expr {0.005 * $overshoot}]]
}

# Dip beyond VREF on the far side, both signs
foreach vin {0.06 -0.06} {
    set file [write_wake [file join $scratch dip.txt] vin $vin shape dip]
    set settle [expr {100 + 100 * log(0.48 / 1e-3)}]
    expect_figures "dip beyond VREF vin $vin" [run_tool settle.tcl [list --file $file --vin $vin]] \
        [list excursion_mv 20 0.01 settle_ns $settle [expr {0.005 * $settle}]]
}

# Output inside the band from EN onwards
set file [write_wake [file join $scratch flat.txt] shape flat]
expect_figures "never leaves the band" [run_tool settle.tcl [list --file $file --vin 0.06]] \
    [list settle_ns 0 1e-6 excursion_mv 0 1e-6]

# Gain at the edges of the 5 % window
set file [write_wake [file join $scratch gain.txt] gain 7.7]
expect_figures "final value 3.75 % low" [run_tool settle.tcl [list --file $file --vin 0.06]] \
    [list t_en_ns $t_en_ns 0.01]
set file [write_wake [file join $scratch gain.txt] gain 8.5]
expect_failure "final value 6.25 % high" [run_tool settle.tcl [list --file $file --vin 0.06]]

# Swapped sign of vin
foreach vin {0.06 -0.06} {
    set file [write_wake [file join $scratch swapped.txt] vin $vin gain -8.0]
    expect_failure "settles to VREF - 8 vin, vin $vin" [run_tool settle.tcl [list --file $file --vin $vin]]
}

# Final value taken --final-delay after EN, before and after a late step
# Every signal is straight between the file's rows, so every answer is exact.
# EN crosses 0.9 V at 1001 ns. OUT rises 1 mV/ns from VREF to VREF + 480 mV
# and steps 3 mV more over 30 ns from EN + 9 us.
#   final value after the step (12 us by default, or 10 us): the band's lower
#   edge is 2 mV into the step's 3 mV, so settle = 9000 + 20 = 9020 ns
#   final value before the step (8 us): 479 mV of 480 at 1 mV/ns, so settle = 479 ns
# PBIAS falls 1.1 V in 220 ns to 0.7 V: within 10 mV at 1.09 / 1.1 x 220 = 218 ns.
# RUN rises from 200 to 210 ns after EN, so run_ns = 205 and PBIAS is then
# 1.1 x (220 - 205) / 220 = 75 mV from its final value.
set file [case_file settle_late_step.txt]
expect_figures "late step, default final delay" [run_tool settle.tcl [list --file $file --vin 0.06]] \
    {t_en_ns 1001 0.001 settle_ns 9020 0.01 excursion_mv 0 1e-4 warmup_ns 218 0.01 peak_idd_ua 1010 0.01
     run_ns 205 0.01 pbias_at_run_mv 75 0.01}
expect_figures "late step, final delay 10 us" \
    [run_tool settle.tcl [list --file $file --vin 0.06 --final-delay 10e-6]] {settle_ns 9020 0.01}
expect_figures "late step, final delay 8 us" \
    [run_tool settle.tcl [list --file $file --vin 0.06 --final-delay 8e-6]] {settle_ns 479 0.01 run_ns 205 0.01}
expect_failure "final delay past the data" \
    [run_tool settle.tcl [list --file $file --vin 0.06 --final-delay 15e-6]]
expect_failure "final delay not a number" \
    [run_tool settle.tcl [list --file $file --vin 0.06 --final-delay 8us]]

# Run time after a previous wake
# EN and RUN of a previous wake fall at 0.5 us, and RUN rose at 0.205 us. EN
# crosses 0.9 V at 3001 ns and RUN rises from 340 to 350 ns after it, so
# run_ns = 345. PBIAS falls 1.1 V in 440 ns, so it is 1.1 x (440 - 345) / 440
# = 237.5 mV from its final value then, and within 10 mV at 436 ns. OUT falls
# 1 mV/ns to VREF - 480 mV (settle 479 ns). The previous wake's 1.5 mA peak
# lies before EN and the 1010 uA one after it.
expect_figures "run time after a previous wake" \
    [run_tool settle.tcl [list --file [case_file settle_second_wake.txt] --vin -0.06]] \
    {t_en_ns 3001 0.001 settle_ns 479 0.01 warmup_ns 436 0.01 peak_idd_ua 1010 0.01 run_ns 345 0.01
     pbias_at_run_mv 237.5 0.01}

# Final value taken before EN
set file [write_wake [file join $scratch short.txt] length 6e-6]
expect_failure "data ends 6 us after EN" [run_tool settle.tcl [list --file $file --vin 0.06]]
set file [write_wake [file join $scratch late.txt] edge 28e-6 length 4e-6]
expect_failure "EN rises late" [run_tool settle.tcl [list --file $file --vin 0.06]]
set file [write_wake [file join $scratch no_edge.txt] edge 40e-6 length -7e-6]
expect_failure "EN never rises" [run_tool settle.tcl [list --file $file --vin 0.06]]

# Broken inputs
set good [write_wake [file join $scratch good.txt]]
set good_lines [read_lines $good]

expect_failure "missing file" [run_tool settle.tcl [list --file [file join $scratch absent.txt] --vin 0.06]]
expect_failure "empty file" [run_tool settle.tcl [list --file [write_lines [file join $scratch empty.txt] {}] --vin 0.06]]
foreach {label bad} {
    "garbled number" " 2.00010000e-05  9.0000x000e-01  9.00000000e-01  1.80000000e+00  1.80000000e+00 -5.00000000e-08"
    "nan field" " 2.00010000e-05  nan  9.00000000e-01  1.80000000e+00  1.80000000e+00 -5.00000000e-08"
    "short row" " 2.00010000e-05  9.00000000e-01  9.00000000e-01  1.80000000e+00"
    "blank line" ""
} {
    set lines [lreplace $good_lines 300 300 $bad]
    expect_failure "garbled line, $label" \
        [run_tool settle.tcl [list --file [write_lines [file join $scratch garbled.txt] $lines] --vin 0.06]]
}
set file [write_wake [file join $scratch no_run.txt] run_at 1.0]
expect_failure "RUN never rises" [run_tool settle.tcl [list --file $file --vin 0.06]]
set file [write_wake [file join $scratch no_pbias.txt] columns {time out vref en idd run}]
expect_failure "missing column pbias" [run_tool settle.tcl [list --file $file --vin 0.06]]
set file [write_lines [file join $scratch no_header.txt] [lrange $good_lines 1 end]]
expect_failure "missing header line" [run_tool settle.tcl [list --file $file --vin 0.06]]
set file [write_lines [file join $scratch duplicate.txt] \
    [lreplace $good_lines 0 0 [string map {pbias out} [lindex $good_lines 0]]]]
expect_failure "column out twice" [run_tool settle.tcl [list --file $file --vin 0.06]]
expect_failure "no vin given" [run_tool settle.tcl [list --file $good]]
expect_failure "vin not a number" [run_tool settle.tcl [list --file $good --vin 60m]]

# Measure an RC wake simulated by ngspice
proc ngspice_wake {vin} {
    set deck [file join $::scratch rc_wake.cir]
    set channel [open $deck w]
    puts $channel "* rc wake for the wrdata parser
Ven enp 0 PWL(0 0 20u 0 20.002u 1.8)
Vref refp 0 0.9
Vdrive drive 0 PWL(0 0.9 20u 0.9 20.002u [expr {0.9 + 8 * $vin}])
R1 drive outp 10k
C1 outp 0 10p
Vbias pdrive 0 PWL(0 1.8 20u 1.8 20.002u 0.7)
Vrun runp 0 PWL(0 0 20.15u 0 20.152u 1.8)
R2 pdrive pbp 4k
C2 pbp 0 10p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 34u 0 1n
let out = v(outp)
let vref = v(refp)
let en = v(enp)
let pbias = v(pbp)
let idd = i(Vdrive)
let run = v(runp)
wrdata rc_wake.txt out vref en pbias idd run
.endc
.end"
    close $channel
    set log [file join $::scratch rc_wake.log]
    file delete [file join $::scratch rc_wake.txt]
    set here [pwd]
    cd $::scratch
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    return [expr {$status ? "ngspice: $message" : ""}]
}

# Settle the ramp-driven RC from the middle of its 2 ns edge
proc rc_settle_ns {tau amplitude band} {
    set ramp 2e-9
    set scale [expr {$tau / $ramp * (exp($ramp / $tau) - 1)}]
    return [expr {1e9 * ($tau * log(abs($amplitude) * $scale / $band) - $ramp / 2)}]
}

if {[auto_execok ngspice] eq ""} {
    report "ngspice RC wake" 0 "ngspice is not on PATH"
} else {
    foreach vin {0.06 -0.06} {
        set problem [ngspice_wake $vin]
        if {$problem ne ""} {
            report "ngspice RC wake vin $vin" 0 $problem
            continue
        }
        set settle [rc_settle_ns 100e-9 [expr {8 * $vin}] 1e-3]
        set warmup [rc_settle_ns 40e-9 1.1 10e-3]
        set idd_ua [expr {1e6 * abs(8 * $vin) / 10e3 * 50 * (1 - exp(-0.02))}]

        # Run as the sign-off tool does, from the run folder and SIGNOFF_VIN
        set env(SIGNOFF_DIR) $scratch
        set env(SIGNOFF_VIN) $vin
        expect_figures "ngspice RC wake vin $vin" [run_tool settle.tcl {--file rc_wake.txt}] \
            [list t_en_ns 20001 0.01 settle_ns $settle [expr {0.005 * $settle}] excursion_mv 0 0.01 \
                warmup_ns $warmup [expr {0.005 * $warmup}] peak_idd_ua $idd_ua [expr {0.01 * $idd_ua}]]
        unset env(SIGNOFF_DIR) env(SIGNOFF_VIN)
    }
}

file delete -force $scratch
puts "test_settle.tcl: $passed passed, $failed failed"
exit [expr {$failed > 0}]
