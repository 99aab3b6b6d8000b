# velsense_core layout

# Device table: kind, total W (um), L (um), fingers, then drain, gate and source
# nets. Resistors and capacitors give W and L of the body or plate, and their
# two terminals (a capacitor's top plate first).
set devices {
    M1   pfet_01v8       200   1     8   MIR   VN    TAIL
    M2   pfet_01v8       200   1     8   O1    VP    TAIL
    M5   pfet_01v8        60   1     8   TAIL  PBIAS VDD
    M7   pfet_01v8       240   1    32   OUT   PBS   VDD
    DI   pfet_01v8        15   1     2   PBIAS PBIAS VDD
    M3   nfet_01v8_lvt     8   5     2   MIR   MIR   VSS
    M4   nfet_01v8_lvt     8   5     2   O1    MIR   VSS
    M6   nfet_01v8_lvt    64   5    16   OUT   O1    VSS
    IB1  nfet_01v8         1   0.15  1   ENB   EN    VSS
    IA1  nfet_01v8         2   0.15  1   ENA   ENB   VSS
    MR   nfet_01v8         1   0.15  1   CD    ENB   VSS
    D1N  nfet_01v8      0.42   0.5   1   D1    CD    VSS
    D2N  nfet_01v8         1   0.15  1   RUNA  D1    VSS
    D3N  nfet_01v8         1   0.15  1   RUNB  RUNA  VSS
    SW   nfet_01v8_lvt    20   0.5   4   PBIAS CG    IBIAS
    GD1  nfet_01v8        40   0.5   8   CG    CG    CM
    GD2  nfet_01v8_lvt    20   0.5   4   CM    CM    VSS
    GR   nfet_01v8      0.42   0.15  1   CG    ENB   VSS
    SS   nfet_01v8         1   0.15  1   PBIAS RUNA  PBS
    LK   nfet_01v8_lvt     5   0.15  1   O1    RUNB  MIR
    PDM  nfet_01v8      0.42   0.15  1   MIR   ENB   VSS
    PDO  nfet_01v8      0.42   0.15  1   O1    ENB   VSS
    NL1  nfet_01v8      0.42   8     1   CD    VDD   NL1
    NL2  nfet_01v8      0.42   8     1   NL1   VDD   NL2
    NL3  nfet_01v8      0.42   8     1   NL2   VDD   NL3
    NL4  nfet_01v8      0.42   8     1   NL3   VDD   VSS
    NW   nfet_01v8      0.42   0.15  1   CW    ENB   VSS
    CW   nfet_01v8       5.5   4     1   VSS   CW    VSS
    W1N  nfet_01v8      0.42   0.5   1   W1    CW    VSS
    W2N  nfet_01v8      0.42   0.15  1   W2    W1    VSS
    MRH  nfet_01v8         1   0.15  1   CD    W1    VSS
    IB2  pfet_01v8         2   0.15  1   ENB   EN    VDD
    IA2  pfet_01v8         4   0.5   1   ENA   ENB   VDD
    PU   pfet_01v8         1   0.15  1   PBIAS ENA   VDD
    GP   pfet_01v8      0.42   2     1   CG    ENB   VDD
    MD   pfet_01v8       7.5   1     1   CD    PBIAS VDD
    D1P  pfet_01v8      0.42   0.5   1   D1    CD    VDD
    D2P  pfet_01v8         2   0.5   1   RUNA  D1    VDD
    D3P  pfet_01v8         2   0.15  1   RUNB  RUNA  VDD
    PW   pfet_01v8         1   8     1   CW    ENB   VDD
    W1P  pfet_01v8      0.42   0.5   1   W1    CW    VDD
    W2P  pfet_01v8      0.84   0.5   1   W2    W1    VDD
    SB   pfet_01v8        10   0.5   2   BD    W2    PBIAS
    DB   pfet_01v8        90   1    12   BD    PBIAS VDD
    RZ   res_high_po       1   30.5  -   O1    CZ    -
    RS   res_high_po    0.35   40    -   PBIAS PBS   -
    CC   cap_mim_m3_1     33   33    -   CZ    OUT   -
    CD   cap_mim_m3_1   12 12    -   CD    VSS   -
}

# Bias block rows, left to right
set bias_nmos {IB1 IA1 MR D1N D2N D3N SW GD1 GD2 GR SS LK PDM PDO NL1 NL2 NL3 NL4 NW CW W1N W2N MRH}
set bias_pmos {IB2 IA2 PU GP MD D1P D2P D3P PW W1P W2P SB DB}

# Ports, and the nets that run in the channel right of the amplifier
set ports {VDD VSS IBIAS EN VP VN OUT ENA ENB RUNA RUNB}
set right_nets {OUT O1}
set wide_nets {VDD VSS}

# Keep O1 and OUT apart on the row tracks and put a VSS shield between their
# columns, since any capacitance from O1 to OUT bypasses Rz and adds to Cc
set apart_nets {O1 OUT}

# Rules and pitches (um)
set track_pitch 0.7
set column_pitch 0.9
set shield_pitch 2.0
set row_gap 1.6
set bias_gap 1.0
set ring_margin 0.9
set diffusion_gap 0.6

foreach {name kind w l nf drain gate source} $devices {
    set device($name) [dict create kind $kind w $w l $l nf $nf \
        drain $drain gate $gate source $source]
}

# Snap to the 5 nm grid
proc on_grid {x} {
    return [expr {round($x * 200.0) / 200.0}]
}

proc um {x} {
    return [format %.3fum [on_grid $x]]
}

proc set_box {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

proc paint_rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

# Draw contacts and vias centred on a point
proc contact {kind x y} {
    switch $kind {
        mcon {set half 0.085; set draw sky130::mcon_draw}
        via1 {set half 0.13;  set draw sky130::via1_draw}
        via2 {set half 0.14;  set draw sky130::via2_draw}
        via3 {set half 0.16;  set draw sky130::via3_draw}
    }
    set_box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    $draw
}

# Read the rectangles of a generated cell, by layer, in um. Each cell is
# written once: writing it again after it has been placed upsets Magic's timestamps.
# Magic writes a cell on the coarsest grid that holds it, which its magscale
# line gives (none for 10 nm).
proc read_cell {cell} {
    global cell_rects
    if {[info exists cell_rects($cell)]} {return $cell_rects($cell)}
    writeall force $cell
    set file [open $cell.mag]
    set layer ""
    set unit 0.01
    set rects [dict create]
    while {[gets $file line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set unit [expr {0.01 * $numerator / $denominator}]
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
            if {$layer eq "checkpaint"} continue
            dict lappend rects $layer [list [expr {$x1 * $unit}] [expr {$y1 * $unit}] \
                [expr {$x2 * $unit}] [expr {$y2 * $unit}]]
        }
    }
    close $file
    set cell_rects($cell) $rects
    return $rects
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    dict for {layer list} $rects {
        foreach r $list {
            lassign $r a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

# Generate a device with the kit's generator and put its lower left corner at x y.
# The result holds the device's rectangles in the top cell's coordinates.
proc place {inst generator x y params {flip 0}} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $inst {*}$params
    set rects [read_cell [instance list celldef $inst]]
    select cell $inst
    if {$flip} {
        sideways
        set mirrored [dict create]
        dict for {layer list} $rects {
            foreach r $list {
                lassign $r a b c d
                dict lappend mirrored $layer [list [expr {-$c}] $b [expr {-$a}] $d]
            }
        }
        set rects $mirrored
    }
    move to [um $x] [um $y]
    lassign [bounds $rects] bx1 by1
    set dx [expr {[on_grid $x] - $bx1}]
    set dy [expr {[on_grid $y] - $by1}]
    set placed [dict create]
    dict for {layer list} $rects {
        foreach r $list {
            lassign $r a b c d
            dict lappend placed $layer [list [expr {$a + $dx}] [expr {$b + $dy}] \
                [expr {$c + $dx}] [expr {$d + $dy}]]
        }
    }
    return $placed
}

proc size_of {rects} {
    lassign [bounds $rects] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc centre {r} {
    lassign $r x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Generate a device off to the side to learn its size, then delete it
proc probe_size {generator params} {
    box values 0 0 0 0
    magic::gencell sky130::$generator probe {*}$params
    set rects [read_cell [instance list celldef probe]]
    select cell probe
    delete
    return [size_of $rects]
}

# Split a transistor's rectangles into fingers, one list a row of fingers
# sorted by x: each finger is {gate left-stripe right-stripe top-pad bottom-pad},
# with stripes and pads given as their metal1 rectangles.
proc fingers {rects} {
    set gates {}
    foreach layer {pmos nmos nmoslvt pmoslvt pmoshvt} {
        if {[dict exists $rects $layer]} {lappend gates {*}[dict get $rects $layer]}
    }
    set stripes {}
    foreach layer {pdiffc ndiffc} {
        if {[dict exists $rects $layer]} {
            foreach r [dict get $rects $layer] {
                lassign $r x1 y1 x2 y2
                lappend stripes [list [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] \
                    [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]]
            }
        }
    }
    set pads {}
    if {[dict exists $rects polycont]} {
        foreach r [dict get $rects polycont] {
            lassign $r x1 y1 x2 y2
            lappend pads [list [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] \
                [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]]
        }
    }

    # Group gates into rows by their vertical centre
    set rows [dict create]
    foreach g $gates {
        lassign [centre $g] gx gy
        dict lappend rows [format %.3f $gy] $g
    }
    set result {}
    foreach key [lsort -real [dict keys $rows]] {
        set row {}
        foreach g [lsort -real -index 0 [dict get $rows $key]] {
            lassign $g gx1 gy1 gx2 gy2
            set left {}; set right {}; set top {}; set bottom {}
            foreach s $stripes {
                lassign $s sx1 sy1 sx2 sy2
                if {$sy1 > $gy2 || $sy2 < $gy1} continue
                if {$sx2 <= $gx1 + 0.001 && ($left eq {} || $sx1 > [lindex $left 0])} {set left $s}
                if {$sx1 >= $gx2 - 0.001 && ($right eq {} || $sx1 < [lindex $right 0])} {set right $s}
            }
            foreach p $pads {
                lassign [centre $p] px py
                if {$px < $gx1 || $px > $gx2} continue
                if {$py > $gy2 && ($top eq {} || $py < [lindex [centre $top] 1])} {set top $p}
                if {$py < $gy1 && ($bottom eq {} || $py > [lindex [centre $bottom] 1])} {set bottom $p}
            }
            lappend row [list $g $left $right $top $bottom]
        }
        lappend result $row
    }
    return $result
}

# Routing records: horizontal tracks by net, then one vertical metal3 column a net
set tracks {}
proc track {net layer y x1 x2 {width 0.36}} {
    global tracks
    lappend tracks [list $net $layer $y [expr {min($x1, $x2)}] [expr {max($x1, $x2)}] $width]
}

# Finger patterns built from the centre outwards, in units of two fingers
# around one drain stripe
proc units {name} {
    global device
    set nf [dict get $device($name) nf]
    if {$nf % 2} {error "$name needs an even finger count for its row"}
    return [expr {$nf / 2}]
}

proc centre_out {centre outer} {
    set pattern [lrepeat [units $centre] $centre]
    foreach name $outer {
        set n [units $name]
        set left [expr {$n / 2}]
        set pattern [concat [lrepeat $left $name] $pattern [lrepeat [expr {$n - $left}] $name]]
    }
    return $pattern
}

# Two rows of a common-centroid pair: ABBA above BAAB
proc centroid_rows {a b} {
    set n [expr {[units $a] / 2}]
    if {[units $a] != [units $b] || [units $a] % 2} {
        error "$a and $b need equal finger counts in multiples of four"
    }
    set upper {}; set lower {}
    for {set i 0} {$i < 2 * $n} {incr i} {
        set first [expr {$i % 4 == 0 || $i % 4 == 3}]
        lappend lower [expr {$first ? $a : $b}]
        lappend upper [expr {$first ? $b : $a}]
    }
    return [list $lower $upper]
}

# Expand units into fingers with a dummy at each end
proc finger_names {units} {
    set names {dummy}
    foreach u $units {lappend names $u $u}
    lappend names dummy
    return $names
}

# Split the mirror row into three diffusions: one half of the outer device
# with a dummy at the row's end, the mirror group, and the other half. In the
# group every finger is a unit of its own. The diode's outer units share their
# drains with the group's dummies, and the other units pair up around drains,
# mirrored about the centre (ABBA for two units each). LVS drops a dummy only
# when its gate, drain and source share one net, so the group's dummies sit on
# the diode's net (MIR) rather than being held off from VSS.
proc mirror_row {diode output outer} {
    global device
    set diode_count [dict get $device($diode) nf]
    set output_count [dict get $device($output) nf]
    if {$diode_count < 2 || $diode_count % 2 || $output_count % 2} {
        error "$diode and $output need even finger counts for the mirror group"
    }
    set diode_pairs [expr {($diode_count - 2) / 2}]
    set output_pairs [expr {$output_count / 2}]
    if {$diode_pairs % 2 && $output_pairs % 2} {
        error "$diode and $output can't share one centre in the mirror group"
    }

    # Build the group from the centre outwards
    set centre {}
    if {$output_pairs % 2} {set centre [list $output $output]}
    if {$diode_pairs % 2} {set centre [list $diode $diode]}
    set outward {}
    for {set i 0} {$i < max($output_pairs, $diode_pairs) / 2} {incr i} {
        if {$i < $output_pairs / 2} {lappend outward $output $output}
        if {$i < $diode_pairs / 2} {lappend outward $diode $diode}
    }
    set group [concat dummy $diode [lreverse $outward] $centre $outward $diode dummy]

    # Split the outer device in two
    set left [expr {[units $outer] / 2}]
    set right [expr {[units $outer] - $left}]
    return [list [concat dummy [lrepeat [expr {2 * $left}] $outer]] $group \
        [concat [lrepeat [expr {2 * $right}] $outer] dummy]]
}

# Name the stripes of one diffusion. Every second stripe is a drain that the
# fingers beside it share, and both stripes of a dummy carry one net. Of the
# two parities, the one that fits with fewer drains is kept.
proc stripe_nets {names source} {
    global device
    set count [llength $names]
    set best {}
    foreach parity {0 1} {
        set nets {}
        set drains 0
        set fits 1
        for {set k 0} {$k <= $count} {incr k} {
            set owners {}
            foreach name [lrange $names [expr {max($k - 1, 0)}] $k] {
                if {$name ne "dummy"} {lappend owners $name}
            }
            if {$owners eq {}} {
                lappend nets {}
            } elseif {$k % 2 != $parity} {
                lappend nets $source
            } elseif {[llength [lsort -unique $owners]] == 1} {
                lappend nets [dict get $device([lindex $owners 0]) drain]
                incr drains
            } else {
                set fits 0
            }
        }

        # Give the outer stripe of an end dummy its other stripe's net
        if {[lindex $nets 0] eq {}} {lset nets 0 [lindex $nets 1]}
        if {[lindex $nets end] eq {}} {lset nets end [lindex $nets end-1]}
        for {set i 0} {$i < $count} {incr i} {
            if {[lindex $names $i] eq "dummy" && [lindex $nets $i] ne [lindex $nets $i+1]} {set fits 0}
        }
        if {$fits && ($best eq {} || $drains < [lindex $best 0])} {set best [list $drains $nets]}
    }
    if {$best eq {}} {error "no stripe order fits the fingers $names"}
    return [lindex $best 1]
}

# Wire one generated row of fingers, given for each row of fingers as a list of
# diffusions, each a list of finger names. Stripes take metal2 tracks across the
# fingers; gates take tracks over their poly contacts, the first gate net on top
# and the second below; dummies are tied to the outer stripes of their diffusions.
proc wire_row {rects patterns source ring_net} {
    global device track_pitch apart_nets
    set rows [fingers $rects]
    set ring_left {}
    foreach layer {nsubdiffcont psubdiffcont} {
        if {[dict exists $rects $layer]} {
            foreach r [dict get $rects $layer] {
                lassign $r x1 y1 x2 y2
                if {$y2 - $y1 > $x2 - $x1 && ($ring_left eq {} || $x1 < [lindex $ring_left 0])} {
                    set ring_left $r
                }
            }
        }
    }
    set tie_done 0
    foreach row $rows diffusions $patterns {
        set names [concat {*}$diffusions]
        if {[llength $row] != [llength $names]} {
            error "row has [llength $row] fingers, pattern has [llength $names]"
        }

        # Name the stripes, one diffusion at a time
        set count [llength $names]
        set stripe_nets {}
        set stripe_rects {}
        set first 0
        foreach diffusion $diffusions {
            set last [expr {$first + [llength $diffusion] - 1}]
            lappend stripe_rects [lindex $row $first 1]
            foreach finger [lrange $row $first $last] {lappend stripe_rects [lindex $finger 2]}
            lappend stripe_nets {*}[stripe_nets $diffusion $source]
            set first [expr {$last + 1}]
        }

        # Spread the stripe tracks over the finger height
        # (the ring net comes first, at the bottom, clear of the dummy ties on top)
        set tie_here [expr {!$tie_done && $ring_left ne {}}]
        set nets [lsearch -all -inline -not -exact [lsort -unique $stripe_nets] $ring_net]
        if {$tie_here || $ring_net in $stripe_nets} {set nets [linsert $nets 0 $ring_net]}

        # Put the nets to keep apart on the lowest and highest free tracks
        lassign $apart_nets low high
        if {$low in $nets && $high in $nets} {
            set nets [lsearch -all -inline -not -exact $nets $low]
            set nets [lsearch -all -inline -not -exact $nets $high]
            set nets [linsert $nets [expr {[lindex $nets 0] eq $ring_net}] $low]
            lappend nets $high
        }
        lassign [lindex $stripe_rects 0] -> sy1 -> sy2
        set sy1 [expr {$sy1 + 0.3}]
        set sy2 [expr {$sy2 - 0.3}]
        set step [expr {($sy2 - $sy1) / [llength $nets]}]
        if {$step < $track_pitch} {error "no room for [llength $nets] tracks on $sy1..$sy2"}
        set width [expr {min(1.0, $step - 0.35)}]
        set i 0
        foreach net $nets {
            set y [on_grid [expr {$sy1 + ($i + 0.5) * $step}]]
            set xs {}
            foreach s $stripe_rects n $stripe_nets {
                if {$n ne $net} continue
                set x [lindex [centre $s] 0]
                contact via1 $x $y
                lappend xs $x
            }
            if {$tie_here && $net eq $ring_net} {
                set x [lindex [centre $ring_left] 0]
                contact mcon $x $y
                contact via1 $x $y
                lappend xs $x
            }
            track $net m2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] $width
            incr i
        }
        if {$tie_here} {set tie_done 1}

        # Gate tracks over the poly contacts
        set gate_nets {}
        foreach name $names {
            if {$name ne "dummy"} {lappend gate_nets [dict get $device($name) gate]}
        }
        set gate_nets [lsort -unique $gate_nets]
        switch [llength $gate_nets] {
            1 {set sides [list [list 3 [lindex $gate_nets 0]] [list 4 [lindex $gate_nets 0]]]}
            2 {set sides [list [list 3 [lindex $gate_nets 0]] [list 4 [lindex $gate_nets 1]]]}
            default {error "a row takes at most two gate nets"}
        }
        foreach side $sides {
            lassign $side slot net
            set xs {}
            set y {}
            foreach finger $row name $names {
                if {$name eq "dummy" || [dict get $device($name) gate] ne $net} continue
                lassign [centre [lindex $finger $slot]] x y
                contact via1 $x $y
                lappend xs $x
            }
            track $net m2 $y [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
        }

        # Tie each dummy gate to its outer stripe through the top contact
        set first 0
        foreach diffusion $diffusions {
            set last [expr {$first + [llength $diffusion] - 1}]
            foreach index [list $first $last] side {left right} {
                if {[lindex $names $index] ne "dummy"} continue
                lassign [lindex $row $index 3] px1 py1 px2 py2
                if {$side eq "left"} {
                    lassign [lindex $row $index 1] sx1 sy1 sx2 sy2
                    paint_rect m1 $sx1 [expr {$sy2 - 0.05}] [expr {$px1 + 0.1}] $py2
                } else {
                    lassign [lindex $row $index 2] sx1 sy1 sx2 sy2
                    paint_rect m1 [expr {$px2 - 0.1}] [expr {$sy2 - 0.05}] $sx2 $py2
                }
            }
            set first [expr {$last + 1}]
        }
    }
}

# Draw a guard ring on the centre line of a box: taps, li and their contacts
proc guard_ring {x1 y1 x2 y2 well} {
    set_box $x1 $y1 $x2 $y2
    if {$well eq "nwell"} {
        sky130::guard_ring_draw nsc nsd
        paint_rect nwell [expr {$x1 - 0.45}] [expr {$y1 - 0.45}] [expr {$x2 + 0.45}] [expr {$y2 + 0.45}]
    } else {
        sky130::subconn_guard_draw
    }
}

# Place one bias row of separate devices. Gates face the shared gate channel
# (up for NMOS, down for PMOS) and stripes run out the other way to tracks of
# their own, so every terminal reaches metal2 on a riser of metal1.
proc bias_row {names x y facing} {
    global device bias_gap
    set placed {}
    foreach name $names {
        set d $device($name)
        set nf [dict get $d nf]
        set params [list w [expr {double([dict get $d w]) / $nf}] l [dict get $d l] nf $nf guard 0]
        if {$facing eq "up"} {lappend params topc 1 botc 0} else {lappend params topc 0 botc 1}
        set generator sky130_fd_pr__[dict get $d kind]
        set rects [place x$name $generator $x $y $params]
        lassign [size_of $rects] width
        lappend placed $name $rects
        set x [expr {$x + $width + $bias_gap}]
    }
    return $placed
}

# Pins of a bias row: {net x y side} where side says which channel the riser takes
proc bias_pins {placed facing} {
    global device
    set pins {}
    foreach {name rects} $placed {
        set d $device($name)
        set row [lindex [fingers $rects] 0]
        set count [llength $row]
        for {set k 0} {$k <= $count} {incr k} {
            set s [expr {$k == 0 ? [lindex $row 0 1] : [lindex $row [expr {$k - 1}] 2]}]
            set net [dict get $d [expr {$k % 2 ? "drain" : "source"}]]
            lassign $s x1 y1 x2 y2
            set end [expr {$facing eq "up" ? $y1 : $y2}]
            lappend pins [list $net [lindex [centre $s] 0] $end stripe $s]
        }
        foreach finger $row {
            set pad [lindex $finger [expr {$facing eq "up" ? 3 : 4}]]
            lassign [centre $pad] px py
            set end [expr {$facing eq "up" ? [lindex $pad 3] : [lindex $pad 1]}]
            lappend pins [list [dict get $d gate] $px $end gate $pad]
        }
    }
    return $pins
}

# Run each pin's metal1 riser to the track of its net; tracks are stacked
# from start_y in the given direction, one a net, in the order given
proc channel {pins kind nets start_y direction} {
    global track_pitch
    set y $start_y
    set ys [dict create]
    foreach net $nets {
        dict set ys $net [on_grid $y]
        set y [expr {$y + $direction * $track_pitch}]
    }
    set xs [dict create]
    foreach pin $pins {
        lassign $pin net x end type rect
        if {$type ne $kind} continue
        set ty [dict get $ys $net]
        paint_rect m1 [expr {$x - 0.115}] $end [expr {$x + 0.115}] $ty
        contact via1 $x $ty
        dict lappend xs $net $x
    }
    dict for {net list} $xs {
        track $net m2 [dict get $ys $net] [expr {[tcl::mathfunc::min {*}$list] - 0.2}] \
            [expr {[tcl::mathfunc::max {*}$list] + 0.2}]
    }
    return $y
}

proc pin_nets {pins kind} {
    set nets {}
    foreach pin $pins {
        if {[lindex $pin 3] eq $kind && [lsearch $nets [lindex $pin 0]] < 0} {
            lappend nets [lindex $pin 0]
        }
    }
    return $nets
}

# Pick the kit's generator for a high-resistance poly width. A width off the
# kit's five takes the narrowest one with its upper limit lifted, and is
# extracted as a plain res_high_po of that width.
proc resistor_generator {w} {
    foreach {suffix nominal} {0p35 0.35 0p69 0.69 1p41 1.41 2p85 2.85 5p73 5.73} {
        if {abs($w - $nominal) < 0.005} {return sky130_fd_pr__res_high_po_$suffix}
    }
    return sky130_fd_pr__res_high_po_0p69
}

# Start the top cell
cellname rename (UNNAMED) velsense_core
load velsense_core
snap internal

# Halve the grid before the first cell is written, since a change of grid
# after that upsets Magic's timestamps
scalegrid 1 2

# Size the amplifier rows
set mirror_pattern [mirror_row M3 M4 M6]
set supply_pattern [list [finger_names [centre_out {DI} {M5 M7}]]]
set pair_patterns {}
foreach units [centroid_rows M1 M2] {lappend pair_patterns [list [finger_names $units]]}

proc row_params {name count {rows 1} {guard 1}} {
    global device
    set d $device($name)
    return [list w [expr {double([dict get $d w]) / [dict get $d nf]}] l [dict get $d l] \
        nf $count m $rows guard $guard]
}
set mirror_parts {}
foreach diffusion $mirror_pattern {lappend mirror_parts [row_params M3 [llength $diffusion] 1 0]}
set mirror_params [lindex $mirror_parts 0]
set pair_params [row_params M1 [llength [lindex $pair_patterns 0 0]] 2]
set supply_params [row_params M7 [llength [lindex $supply_pattern 0]]]
foreach {group names} [list mirror {M3 M4 M6} pair {M1 M2} supply {DI M5 M7}] {
    foreach name $names {
        foreach key {kind l} {
            if {[dict get $device($name) $key] ne [dict get $device([lindex $names 0]) $key]} {
                error "$name differs from [lindex $names 0] in $key, so it can't share the $group row"
            }
        }
        set fw [expr {double([dict get $device($name) w]) / [dict get $device($name) nf]}]
        if {abs($fw - [dict get [set ${group}_params] w]) > 1e-6} {
            error "$name has a finger width of $fw, unlike the rest of the $group row"
        }
    }
}

# Size the mirror row from its diffusions and its own ring
set ring_reach [expr {$ring_margin + 0.085}]
set mirror_widths {}
foreach params $mirror_parts {
    lassign [probe_size sky130_fd_pr__nfet_01v8_lvt $params] width height
    lappend mirror_widths $width
}
set mirror_size [list \
    [expr {[tcl::mathop::+ {*}$mirror_widths] + $diffusion_gap * ([llength $mirror_widths] - 1) + 2 * $ring_reach}] \
    [expr {$height + 2 * $ring_reach}]]
set pair_size [probe_size sky130_fd_pr__pfet_01v8 $pair_params]
set supply_size [probe_size sky130_fd_pr__pfet_01v8 $supply_params]
set amp_width [tcl::mathfunc::max [lindex $mirror_size 0] [lindex $pair_size 0] [lindex $supply_size 0]]

# Lay out the columns of the left channel
proc all_nets {} {
    global device
    set nets {}
    foreach name [array names device] {
        foreach key {drain gate source} {
            set net [dict get $device($name) $key]
            if {$net ne "-" && [lsearch $nets $net] < 0} {lappend nets $net}
        }
    }
    return $nets
}
set column_order {VSS VDD}
foreach net [lsort [all_nets]] {
    if {[lsearch $column_order $net] < 0 && [lsearch $right_nets $net] < 0 && $net ne "CZ"} {
        lappend column_order $net
    }
}
set x 0.0
foreach net $column_order {
    set width [expr {[lsearch $wide_nets $net] >= 0 ? 1.0 : 0.4}]
    set column($net) [list [expr {$x + $width / 2}] $width]
    set x [expr {$x + $width + $column_pitch - 0.4}]
}
set block_x [expr {$x + 1.0}]

# Place the bias block: NMOS row, gate channel, PMOS row
set bias_y 0.0
set bias_nmos_placed [bias_row $bias_nmos [expr {$block_x + 1.5}] 0 up]
set bias_pmos_placed [bias_row $bias_pmos [expr {$block_x + 1.5}] 0 down]
set nmos_pins [bias_pins $bias_nmos_placed up]
set pmos_pins [bias_pins $bias_pmos_placed down]
set nmos_stripe_nets [pin_nets $nmos_pins stripe]
set pmos_stripe_nets [pin_nets $pmos_pins stripe]
set nmos_gate_nets [pin_nets $nmos_pins gate]
set pmos_gate_nets [pin_nets $pmos_pins gate]
if {[lsearch $nmos_stripe_nets VSS] < 0} {lappend nmos_stripe_nets VSS}

# Put the nets that run right on the top NMOS tracks, so Rz can stand below them
set crossing {}
foreach net $right_nets {
    if {$net in $nmos_stripe_nets} {lappend crossing $net}
}
set others {}
foreach net $nmos_stripe_nets {
    if {$net ni $right_nets} {lappend others $net}
}
set nmos_stripe_nets [concat $crossing $others]
if {[lsearch $pmos_stripe_nets VDD] < 0} {lappend pmos_stripe_nets VDD}

# Stack the bias rows from the bottom: stripe tracks, ring, devices, gate tracks
proc row_extent {placed} {
    set all [dict create]
    foreach {name rects} $placed {
        dict for {layer list} $rects {foreach r $list {dict lappend all $layer $r}}
    }
    return [bounds $all]
}
proc shift_row {placed dy} {
    set moved {}
    foreach {name rects} $placed {
        select cell x$name
        if {$dy >= 0} {move n [um $dy]} else {move s [um [expr {-$dy}]]}
        set shifted [dict create]
        dict for {layer list} $rects {
            foreach r $list {
                lassign $r a b c d
                dict lappend shifted $layer [list $a [expr {$b + $dy}] $c [expr {$d + $dy}]]
            }
        }
        lappend moved $name $shifted
    }
    return $moved
}

set y [expr {0.3 + $track_pitch * ([llength $nmos_stripe_nets] - 1)}]
set nmos_track_top $y
set ring_low [expr {$y + 0.8}]
lassign [row_extent $bias_nmos_placed] nx1 ny1 nx2 ny2
set bias_nmos_placed [shift_row $bias_nmos_placed [expr {$ring_low + $ring_margin - $ny1}]]
set nmos_pins [bias_pins $bias_nmos_placed up]
lassign [row_extent $bias_nmos_placed] nx1 ny1 nx2 ny2
set nmos_ring [list [expr {$nx1 - $ring_margin}] $ring_low [expr {$nx2 + $ring_margin}] [expr {$ny2 + $ring_margin}]]
guard_ring {*}$nmos_ring pwell
channel $nmos_pins stripe $nmos_stripe_nets $nmos_track_top -1

# The gates of each row get a channel of their own, so that no NMOS riser
# can cross a PMOS riser of another net
set nmos_gate_low [expr {[lindex $nmos_ring 3] + 0.8}]
channel $nmos_pins gate $nmos_gate_nets $nmos_gate_low 1
set pmos_gate_low [expr {$nmos_gate_low + $track_pitch * [llength $nmos_gate_nets] + 0.2}]
set pmos_gate_top [expr {$pmos_gate_low + $track_pitch * ([llength $pmos_gate_nets] - 1)}]

lassign [row_extent $bias_pmos_placed] px1 py1 px2 py2
set pmos_ring_low [expr {$pmos_gate_top + 0.8}]
set bias_pmos_placed [shift_row $bias_pmos_placed [expr {$pmos_ring_low + $ring_margin - $py1}]]
set pmos_pins [bias_pins $bias_pmos_placed down]
lassign [row_extent $bias_pmos_placed] px1 py1 px2 py2
set pmos_ring [list [expr {$px1 - $ring_margin}] $pmos_ring_low [expr {$px2 + $ring_margin}] [expr {$py2 + $ring_margin}]]
guard_ring {*}$pmos_ring nwell
channel $pmos_pins gate $pmos_gate_nets $pmos_gate_low 1
set pmos_track_low [expr {[lindex $pmos_ring 3] + 0.8}]
channel $pmos_pins stripe $pmos_stripe_nets $pmos_track_low 1
set bias_top [expr {$pmos_track_low + $track_pitch * ([llength $pmos_stripe_nets] - 1) + 0.3}]

# Tie the bias rings to their supplies at their left ends
foreach {ring net side} [list $nmos_ring VSS low $pmos_ring VDD high] {
    lassign $ring x1 y1 x2 y2
    set x [expr {$x1 + 0.35}]
    if {$side eq "low"} {set end $y1} else {set end $y2}
    contact mcon $x $end
    set pins [list [list $net $x $end stripe {}]]
    if {$side eq "low"} {
        channel $pins stripe $nmos_stripe_nets $nmos_track_top -1
    } else {
        channel $pins stripe $pmos_stripe_nets $pmos_track_low 1
    }
}

# Size the passives
# The generator stops at 30 um a side unless told otherwise
set cc_params [list w [dict get $device(CC) w] l [dict get $device(CC) l] wmax 40 lmax 40]
set cd_params [list w [dict get $device(CD) w] l [dict get $device(CD) l]]
set rz_params [list w [dict get $device(RZ) w] l [dict get $device(RZ) l] guard 0]
set rz_generator [resistor_generator [dict get $device(RZ) w]]
if {[string match *0p69 $rz_generator]} {lappend rz_params wmax 0}
set cc_size [probe_size sky130_fd_pr__cap_mim_m3_1 $cc_params]
set cd_size [probe_size sky130_fd_pr__cap_mim_m3_1 $cd_params]
set rz_size [probe_size $rz_generator $rz_params]
set rs_params [list w [dict get $device(RS) w] l [dict get $device(RS) l] guard 0]
set rs_generator [resistor_generator [dict get $device(RS) w]]
set rs_size [probe_size $rs_generator $rs_params]

# Lay out the right channel, far enough out for RS, CD, Rz and Cc to fit
# side by side under the amplifier rows, right of the bias block
set axis [expr {$block_x + 1.0 + $amp_width / 2}]
set bias_right [expr {max([lindex $nmos_ring 2], [lindex $pmos_ring 2]) + 0.5}]
set x [expr {max($axis + $amp_width / 2 + 1.2, $bias_right + 2.0 + [lindex $rs_size 0] + 2.0 \
    + [lindex $cd_size 0] + 2.0 + [lindex $rz_size 0] + 2.0 + [lindex $cc_size 0] + 0.1)}]
set column(OUT) [list $x 0.4]
set shield_x [expr {$x + $shield_pitch}]
set column(O1) [list [expr {$x + 2 * $shield_pitch}] 0.4]

# Place Cc against the OUT column, its bottom plate joined to the column
set cc_right [expr {[lindex $column(OUT) 0] - 0.1}]
set cc [place xcc sky130_fd_pr__cap_mim_m3_1 [expr {$cc_right - [lindex $cc_size 0]}] 0.5 $cc_params]
lassign [bounds $cc] cx1 cy1 cx2 cy2
track OUT none [expr {($cy1 + $cy2) / 2}] $cx2 $cx2

# Place Rz upright left of Cc, with the CZ end low beside Cc's top plate and
# the O1 end above Cc. Its low end must clear the bias tracks that run right.
set crossing_low [expr {$nmos_track_top - $track_pitch * ([llength $crossing] - 1) - 0.5}]
set rz_y 0.5
if {$rz_y + 2.6 > $crossing_low} {set rz_y [expr {$nmos_track_top + 1.0}]}

# Raise a short Rz until its O1 end clears Cc
set rz_y [expr {max($rz_y, $cy2 + 3.0 - [lindex $rz_size 1])}]
if {$rz_y > 0.5 && $rz_y + 2.6 > $crossing_low && $rz_y < $nmos_track_top + 1.0} {
    set rz_y [expr {$nmos_track_top + 1.0}]
}
set rz [place xrz $rz_generator [expr {$cx1 - 2.0 - [lindex $rz_size 0]}] $rz_y $rz_params]
lassign [bounds $rz] rx1 ry1 rx2 ry2
set ends [lsort -real -index 1 [dict get $rz xpolycontact]]
set rz_low [lindex $ends 0]
set rz_high [lindex $ends end]
if {[lindex [centre $rz_high] 1] < $cy2 + 1.5} {
    error "Rz is too short to clear Cc with its O1 end"
}
foreach end [list $rz_low $rz_high] {
    lassign [centre $end] x y
    contact via1 $x $y
    contact via2 $x $y
    contact via3 $x $y
    paint_rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
}
lassign [centre $rz_low] x y
paint_rect m4 [expr {$x - 0.3}] [expr {$y - 0.5}] [expr {$cx1 + 3.0}] [expr {$y + 0.5}]
lassign [centre $rz_high] x y
track O1 m4 $y [expr {$x - 0.3}] [lindex $column(O1) 0] 0.8

# Bring the bias block's O1 up beside Rz to its O1 end, since the way straight
# to the O1 column runs under the OUT plate of Cc
set riser_x [expr {$rx1 - 1.0}]
set riser_top $y
set riser_ys {}
paint_rect m4 [expr {$riser_x - 0.4}] [expr {$y - 0.4}] $x [expr {$y + 0.4}]
paint_rect m3 [expr {$riser_x - 0.3}] [expr {$y - 0.3}] [expr {$riser_x + 0.3}] [expr {$y + 0.3}]
contact via2 $riser_x $y
contact via3 $riser_x $y

# Place CD left of Rz, bottom plate strip to the left
set cd [place xcd sky130_fd_pr__cap_mim_m3_1 [expr {$rx1 - 2.0 - [lindex $cd_size 0]}] 0.5 $cd_params 1]
lassign [bounds $cd] dx1 dy1 dx2 dy2
if {$dx1 < $bias_right + 1.0} {error "CD overlaps the bias block"}
set strip [lindex [lsort -real -index 0 [dict get $cd via3]] 0]
lassign [centre $strip] x y
track VSS m4 $y [lindex $column(VSS) 0] $x 0.8
set x [expr {($dx1 + $dx2) / 2 + 2.0}]
paint_rect m4 [expr {$x - 0.4}] [expr {$dy2 - 4.0}] [expr {$x + 0.4}] [expr {$dy2 + 1.2}]
track CD m4 [expr {$dy2 + 0.8}] [lindex $column(CD) 0] [expr {$x + 0.4}] 0.8

# Place RS upright left of CD, its low end above CD's metal-4 track and
# clear of the bias tracks that run right
set rs_y [expr {max($nmos_track_top + 1.0, $dy2 + 1.6)}]
set rs [place xrs $rs_generator [expr {$dx1 - 2.0 - [lindex $rs_size 0]}] $rs_y $rs_params]
lassign [bounds $rs] sx1 sy1 sx2 sy2
if {$sx1 < $bias_right + 1.0} {error "RS overlaps the bias block"}
set ends [lsort -real -index 1 [dict get $rs xpolycontact]]
foreach end [list [lindex $ends 0] [lindex $ends end]] net {PBIAS PBS} {
    lassign [centre $end] x y
    contact via1 $x $y
    contact via2 $x $y
    contact via3 $x $y
    paint_rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    track $net m4 $y [lindex $column($net) 0] [expr {$x + 0.3}] 0.8
}

# Place the amplifier rows above all that, centred on one axis
set y [expr {max($bias_top, $ry2, $cy2, $dy2 + 1.5, $sy2) + $row_gap}]
set x [expr {$axis - [lindex $mirror_size 0] / 2 + $ring_reach}]
set mirror [dict create]
foreach params $mirror_parts width $mirror_widths part {left group right} {
    set rects [place xmirror_$part sky130_fd_pr__nfet_01v8_lvt $x [expr {$y + $ring_reach}] $params]
    dict for {layer list} $rects {dict lappend mirror $layer {*}$list}
    set x [expr {$x + $width + $diffusion_gap}]
}

# Ring the mirror row, and give its sides to wire_row as the generator's ring would be
lassign [bounds $mirror] x1 y1 x2 y2
set mirror_ring [list [expr {$x1 - $ring_margin}] [expr {$y1 - $ring_margin}] \
    [expr {$x2 + $ring_margin}] [expr {$y2 + $ring_margin}]]
guard_ring {*}$mirror_ring pwell
lassign $mirror_ring x1 y1 x2 y2
foreach side [list [list $x1 $y1 $x1 $y2] [list $x2 $y1 $x2 $y2] \
    [list $x1 $y1 $x2 $y1] [list $x1 $y2 $x2 $y2]] {
    lassign $side a b c d
    dict lappend mirror psubdiffcont [list [expr {$a - 0.085}] [expr {$b - 0.085}] \
        [expr {$c + 0.085}] [expr {$d + 0.085}]]
}
wire_row $mirror [list $mirror_pattern] VSS VSS
set y [expr {$y + [lindex $mirror_size 1] + $row_gap}]
set pair [place xpair sky130_fd_pr__pfet_01v8 \
    [expr {$axis - [lindex $pair_size 0] / 2}] $y $pair_params]
wire_row $pair $pair_patterns TAIL VDD
set y [expr {$y + [lindex $pair_size 1] + $row_gap}]
set supply [place xsupply sky130_fd_pr__pfet_01v8 \
    [expr {$axis - [lindex $supply_size 0] / 2}] $y $supply_params]
wire_row $supply [list $supply_pattern] VDD VDD

# Draw every track out to its net's column, then the columns
set spans [dict create]
foreach t $tracks {
    lassign $t net layer y x1 x2 width
    if {$layer eq "none"} {
        dict lappend spans $net $y
        continue
    }
    if {![info exists column($net)]} {
        paint_rect $layer $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
        continue
    }
    if {$net eq "O1" && $y < $riser_top} {
        paint_rect $layer $x1 [expr {$y - $width / 2}] [expr {$riser_x + 0.2}] [expr {$y + $width / 2}]
        lappend riser_ys [expr {$y - $width / 2}]
        continue
    }
    set cx [lindex $column($net) 0]
    paint_rect $layer [expr {min($x1, $cx)}] [expr {$y - $width / 2}] \
        [expr {max($x2, $cx)}] [expr {$y + $width / 2}]
    if {$layer eq "m2"} {contact via2 $cx $y} else {contact via3 $cx $y}
    dict lappend spans $net $y
}
if {$riser_ys ne {}} {
    paint_rect m2 [expr {$riser_x - 0.2}] [tcl::mathfunc::min {*}$riser_ys] \
        [expr {$riser_x + 0.2}] [expr {$riser_top + 0.3}]
}
dict for {net ys} $spans {
    lassign $column($net) cx width
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    if {[lsearch $ports $net] >= 0 && $y2 - $y1 < 2.0} {set y2 [expr {$y1 + 2.0}]}
    paint_rect m3 [expr {$cx - $width / 2}] $y1 [expr {$cx + $width / 2}] $y2
}

# Shield the O1 column over its whole length, fed from the mirror row's VSS track
set o1_ys [dict get $spans O1]
paint_rect m3 [expr {$shield_x - 0.2}] [expr {[tcl::mathfunc::min {*}$o1_ys] - 1.0}] \
    [expr {$shield_x + 0.2}] [expr {[tcl::mathfunc::max {*}$o1_ys] + 1.0}]
lassign $mirror_ring -> ring_y1 -> ring_y2
set feed {}
foreach t $tracks {
    lassign $t net layer y x1 x2 width
    if {$net eq "VSS" && $layer eq "m2" && $y > $ring_y1 && $y < $ring_y2} {set feed $t}
}
if {$feed eq {}} {error "the mirror row has no VSS track to feed the shield"}
lassign $feed net layer y x1 x2 width
paint_rect m2 $x2 [expr {$y - $width / 2}] [expr {$shield_x + 0.2}] [expr {$y + $width / 2}]
contact via2 $shield_x $y

# Label the ports on their columns
set index 1
foreach net $ports {
    if {![dict exists $spans $net]} {error "port $net has no column"}
    lassign $column($net) cx width
    set y [expr {[tcl::mathfunc::min {*}[dict get $spans $net]]}]
    set_box [expr {$cx - 0.1}] [expr {$y - 0.1}] [expr {$cx + 0.1}] [expr {$y + 0.1}]
    label $net c metal3
    port make $index
    incr index
}

# Write the cell
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "velsense_core: %.2f x %.2f um, %.0f um2" \
    [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}] \
    [expr {($x2 - $x1) * ($y2 - $y1) * 0.005 * 0.005}]]
writeall force
gds write velsense_core.gds
quit -noprompt
