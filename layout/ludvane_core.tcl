# Ludvane output core

# Places are in um on Magic's 5 nm grid
proc at {value} {format %.3f [expr {round($value * 200) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [at $x1]um [at $y1]um [at $x2]um [at $y2]um
    paint $layer
}

# Draw a cut of one via type, centred, with its 5 nm border
proc via {layer x y {half 0.1}} {
    rect $layer [expr {$x - $half}] [expr {$y - 0.1}] [expr {$x + $half}] [expr {$y + 0.1}]
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [at $x]um [at $y]um
}

catch {cellname delete (UNNAMED)}
units microns
puts "ludvane_core: generating the unit devices"

# Unit cells
# One cell of each kind is placed everywhere, so every slice, the replica and the dummies share the
# same fingers and the same R_s. The rows have no gate vias of their own: the gates are strapped a leg
# at a time below. set_x_to_guard puts both rings on the same 7.86 um column pitch.
set pfet_args {w 0.4 l 0.2 nf 11 guard 1 conn_gates 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    set_y_to_guard 0.3 set_x_to_guard 0.59}
set nfet_args {w 0.15 l 0.13 nf 12 guard 1 conn_gates 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0
    set_y_to_guard 0.58}

# Measure a row from its port labels
proc measure {device arguments} {
    set probe [magic::gencell_makecell sg13g2::$device {*}$arguments doports 1]
    load $probe
    foreach label {D0 G0 G1 B} {
        findlabel $label
        set place($label) [lrange [box values] 0 1]
    }
    return [dict create \
        pitch [expr {[lindex $place(G1) 0] - [lindex $place(G0) 0]}] \
        strip0 [lindex $place(D0) 0] gate0 [lindex $place(G0) 0] \
        ysd [lindex $place(D0) 1] yg [lindex $place(G0) 1] ring [expr {-[lindex $place(B) 1]}] \
        cell [magic::gencell_makecell sg13g2::$device {*}$arguments doports 0]]
}

set row(p) [measure sg13_lv_pmos $pfet_args]
set row(n) [measure sg13_lv_nmos $nfet_args]
dict set row(p) rail vdd
dict set row(n) rail vss
set resistor [magic::gencell_makecell sg13g2::rppd w 4 l 6 bar 0 doports 0]
set capacitor [magic::gencell_makecell sg13g2::cap_cmim w 12 l 12 doports 0]
puts [format "ludvane_core: pmos pitch %.3f um, nmos pitch %.3f um" [dict get $row(p) pitch] [dict get $row(n) pitch]]

# Column geometry
# Neighbouring rows and columns share their ring sides, so a row's pitch is twice its ring offset.
# R_s's ring reaches 4.14 um from its centre (4.17 um with its implant), a ring's active 0.15 um
# from its centre line and a P row's well 0.46 um past it.
set column 7.86
set ring_x [expr {$column / 2}]
set pitch(p) [expr {2 * [dict get $row(p) ring]}]
set pitch(n) [expr {2 * [dict get $row(n) ring]}]
set rows(n) 15
set rows(p) 8
set n_top [expr {$rows(n) * $pitch(n)}]
set r_y [expr {$n_top + 0.15 + 0.45 + 4.14}]
set p_y [expr {$r_y + 4.17 + 0.7 + 0.46 + [dict get $row(p) ring]}]
set p_top [expr {$p_y + ($rows(p) - 1) * $pitch(p) + [dict get $row(p) ring]}]
set edge_low -1.2
set edge_high [expr {$p_top + 1.43}]

# Wiring offsets from the strip and gate centres
# P drains take Via1 on their own contact and a Metal2 line at that height. The narrow N fingers have
# no room for two lines there: the leg's middle node takes the line at the strips and the drains
# take theirs below, on Metal1 stubs.
dict set row(p) drv_via -0.05
dict set row(p) drv_m1 {-0.265 0.13}
dict set row(p) lone_m1 {-0.23 0.13}
dict set row(p) gate_m1 {-0.11 0.18}
dict set row(p) gate_via 0.035
dict set row(p) gate_pad {-0.19 0.23}
dict set row(p) stack 8
dict set row(n) drv_via -0.45
dict set row(n) drv_m1 {-0.595 0.08}
dict set row(n) lone_m1 {-0.28 0.08}
dict set row(n) node_via -0.04
dict set row(n) node_m1 {-0.245 0.105}
dict set row(n) gate_m1 {-0.08 0.21}
dict set row(n) gate_via 0.065
dict set row(n) gate_pad {-0.16 0.26}
dict set row(n) stack 11

# Current paths, offsets from the row centre
# A slice carries up to 1.375 mA (a post slice of the 6 dB setting against the pad on a repeated bit,
# fast_cold), one row up to about 0.65 mA (the base leg's 11 P fingers near code 0). At 125 C a cut of
# Via1 to Via4 takes 0.2 mA, Metal1 narrower than 0.36 um 0.18 mA, Metal2 to Metal5 narrower than
# 0.3 um 0.3 mA and wider 1 mA/um.
# P drains take 2 Via2 cuts on each free track to Metal3 bars, which run down to the upper head of
# R_s. P sources keep to their ring: a Metal2 strap beside the drain line added 13 fF to the drain
# node, and at the trim a P row's half stays under the ring's 0.18 mA. Each N row's drain line rises
# at its end through 2 Via2 cuts and 3 Via3 and Via4 cuts under the trunk. The rows of the base leg,
# which carry all of the current at code 0, take larger arrays: the P bars and pads keep 0.38 um
# there and narrow to 0.24 um above, and the N drain line widens to 0.685 um over its last 1.1 um,
# where it carries the whole row, with 6 Via2 cuts and a wider stack.
dict set row(p) line_m2 {-0.245 -0.045}
dict set row(p) bars {2 4 6 8}
dict set row(p) drain_stack {}
dict set row(p) drain_bar {m3 -0.19 0.19 -0.245 0.59}
dict set row(p) base_stack {}
dict set row(p) narrow 0.12
dict set row(n) line_m2 {-0.665 -0.465}
dict set row(n) fat_m2 {-1.085 -1.15}
dict set row(n) bars {11}
dict set row(n) drain_stack {m3 -0.545 0.165 -0.715 -0.415 via2 -0.495 0.115 -0.665 -0.465
    m3 -0.18 0.165 -1.4 -0.2 m4 -0.2 0.165 -1.4 -0.2 via3 -0.13 0.115 -1.35 -0.25 via4 -0.13 0.115 -1.35 -0.25}
dict set row(n) drain_bar {}
dict set row(n) base_stack {m3 -0.735 0.165 -1.15 -0.465 via2 -0.685 0.115 -1.1 -0.515
    m2 -1.085 0.18 -1.6 -1.15 m3 -1.085 0.165 -1.6 -0.465 m4 -1.085 0.165 -1.6 -0.2
    via2 -1.035 0.115 -1.55 -0.515 via3 -1.035 0.115 -1.55 -0.515 via4 -1.035 0.115 -1.55 -0.25}

# Rows, bottom to top
# A piece is a leg's gate (its binary weight) and its fingers. N fingers come in units of two in series
# around the leg's middle node. The half unit sits at a row end so that the replica's copy of it can
# be a shorted dummy without moving any other strip. The base leg's rows lie next to R_s, where
# their current has the shortest way to it.
set plan(p) {
    {{0 11}} {{half 2} {0 9}} {{6 11}} {{6 11}} {{1 1} {6 10}} {{5 11}} {{2 2} {4 8} {0 1}}
    {{dummy 2} {5 5} {3 4}}
}
set plan(n) {
    {{dummy 8} {2 4}} {{3 8} {4 4}} {{4 12}} {{5 12}} {{5 12}} {{6 4} {5 8}} {{6 12}} {{6 12}} {{6 12}}
    {{6 12}} {{6 12}} {{1 2} {0 6} {half 4}} {{0 12}} {{0 12}} {{0 12}}
}

# Track of each gate and middle node
# Every piece of a leg spans its track, so one Metal4 line a net reaches all of them.
array set track {p,0 10 p,1 0 p,2 1 p,3 9 p,4 5 p,5 3 p,6 7
    n,0 3 n,1 0 n,2 10 n,3 5 n,4 8 n,5 6 n,6 1 n,n0 4 n,n4 9 n,n5 7 n,n6 2}

# Give each strip and finger its net
proc nets {kind pieces} {
    global row
    set rail [dict get $row($kind) rail]
    set net [expr {[lindex $pieces 0 0] eq "half" ? "drv" : $rail}]
    set strips [list $net]
    set gates {}
    foreach piece $pieces {
        lassign $piece gate count
        if {$gate eq "dummy"} {
            if {$net ne $rail} {error "a dummy must start on $rail"}
            for {set i 0} {$i < $count} {incr i} {lappend strips $rail; lappend gates $rail}
            continue
        }
        set start $net
        set other [expr {$start eq "drv" ? $rail : "drv"}]
        for {set i 0} {$i < $count} {incr i} {
            lappend gates [expr {$gate eq "half" ? 0 : $gate}]
            if {$gate eq "half"} {
                set net [expr {$i == $count - 1 ? $other : "h$i"}]
            } elseif {$kind eq "p"} {
                set net [expr {$net eq "drv" ? $rail : "drv"}]
            } elseif {$i % 2 == 0} {
                set net "n$gate"
            } else {
                set net [expr {[lindex $strips end-1] eq "drv" ? $rail : "drv"}]
            }
            lappend strips $net
        }
    }
    return [list $strips $gates]
}

# Draw one row at height y of the edit cell
proc draw_row {kind y pieces} {
    global row track
    dict with row($kind) {}
    place $cell 0 $y
    lassign [nets $kind $pieces] strips gates
    set xs [lmap k [lsearch -all $strips *] {expr {$strip0 + $k * $pitch}}]
    set stack_x [expr {$gate0 + $stack * $pitch}]

    # Strips
    set drains {}
    array set nodes {}
    foreach net $strips x $xs {
        if {[regexp {^n[0-6]$} $net]} {lappend nodes($net) $x}
    }
    foreach net $strips x $xs {
        set x1 [expr {$x - 0.13}]
        set x2 [expr {$x + 0.13}]
        if {$net eq $rail} {
            rect m1 $x1 [expr {$y - $ring}] $x2 [expr {$y + $ysd}]
        } elseif {$net eq "drv"} {
            lassign $drv_m1 low high
            rect m1 $x1 [expr {$y + $ysd + $low}] $x2 [expr {$y + $ysd + $high}]
            lappend drains $x
        } elseif {[info exists nodes($net)] && ([llength $nodes($net)] > 1 || [info exists track($kind,$net)])} {
            lassign $node_m1 low high
            rect m1 $x1 [expr {$y + $ysd + $low}] $x2 [expr {$y + $ysd + $high}]
        } else {
            lassign $lone_m1 low high
            rect m1 $x1 [expr {$y + $ysd + $low}] $x2 [expr {$y + $ysd + $high}]
        }
    }


    # Drain line, and its pads up to the drain bars
    set base [expr {[lsearch -index 0 -regexp $pieces {^(0|half)$}] >= 0}]
    if {[llength $drains]} {
        set line_y [expr {$y + $ysd + $drv_via}]
        set left [expr {min([lindex $drains 0] - 0.145, $stack_x - 0.18)}]
        set right [expr {max([lindex $drains end] + 0.145, $stack_x + 0.18)}]
        lassign $line_m2 low high
        rect m2 $left [expr {$y + $low}] $right [expr {$y + $high}]
        if {[info exists fat_m2] && $base} {
            rect m2 [expr {$stack_x + [lindex $fat_m2 0]}] [expr {$y + [lindex $fat_m2 1]}] $right [expr {$y + $high}]
        }
        foreach x $drains {via via1 $x $line_y}
        foreach t $bars {
            set x [expr {$gate0 + $t * $pitch}]
            if {$x < $left || $x > $right} continue
            set top [expr {$y + $high}]
            if {$kind eq "p"} {
                set top [expr {$y + $yg + $gate_via + [lindex $gate_pad 1]}]
                set middle [expr {($y + $low + $top) / 2}]
                set half [expr {$base ? 0.19 : $narrow}]
                rect m2 [expr {$x - $half}] [expr {$y + $low}] [expr {$x + $half}] $top
                # 2 cuts: 0.33 mA at most, the strips from here halfway to the next pads
                rect via2 [expr {$x - 0.105}] [expr {$middle - 0.305}] [expr {$x + 0.105}] [expr {$middle + 0.305}]
            }
            lappend ::bar_rows($kind,$t) $y
            if {$base} {lappend ::base_rows($kind,$t) $y}
        }
    }

    # Middle node lines, and their stacks to the node tracks
    foreach net [array names nodes] {
        if {[llength $nodes($net)] < 2 && ![info exists track($kind,$net)]} continue
        set line_y [expr {$y + $ysd + $node_via}]
        set left [expr {[lindex $nodes($net) 0] - 0.145}]
        set right [expr {[lindex $nodes($net) end] + 0.145}]
        rect m2 $left [expr {$line_y - 0.1}] $right [expr {$line_y + 0.1}]
        foreach x $nodes($net) {via via1 $x $line_y}
        if {[info exists track($kind,$net)]} {
            set x [expr {$gate0 + $track($kind,$net) * $pitch}]
            if {$x < $left || $x > $right} {error "the track of $net misses its strips"}
            rect m3 [expr {$x - 0.18}] [expr {$line_y - 0.21}] [expr {$x + 0.18}] [expr {$line_y + 0.21}]
            via via2 $x $line_y
            via via3 $x $line_y
        }
    }

    # Gates, a run of equal gates at a time
    set first 0
    for {set f 1} {$f <= [llength $gates]} {incr f} {
        set gate [lindex $gates $first]
        if {$f < [llength $gates] && [lindex $gates $f] eq $gate} continue
        set x1 [expr {$gate0 + $first * $pitch - 0.13}]
        set x2 [expr {$gate0 + ($f - 1) * $pitch + 0.13}]
        if {$gate eq $rail} {
            rect m1 $x1 [expr {$y + $yg - 0.08}] $x2 [expr {$y + $ring}]
        } else {
            set t $track($kind,$gate)
            if {$t < $first || $t >= $f} {error "the track of gate $gate misses its run"}
            set x [expr {$gate0 + $t * $pitch}]
            set via_y [expr {$y + $yg + $gate_via}]
            lassign $gate_m1 low high
            lassign $gate_pad pad_low pad_high
            rect m1 $x1 [expr {$y + $yg - 0.08}] $x2 [expr {$y + $yg + 0.08}]
            rect m1 [expr {$x - 0.16}] [expr {$y + $yg + $low}] [expr {$x + 0.16}] [expr {$y + $yg + $high}]
            foreach layer {m2 m3} {
                rect $layer [expr {$x - 0.18}] [expr {$via_y + $pad_low}] [expr {$x + 0.18}] [expr {$via_y + $pad_high}]
            }
            foreach layer {via1 via2 via3} {via $layer $x $via_y}
        }
        set first $f
    }
}

# Turn the legs of a block into dummies
proc variant {kind plan what} {
    lmap pieces $plan {
        lmap piece $pieces {
            lassign $piece gate count
            if {$what eq "dummy" || ($what eq "without_half" && $gate eq "half")} {set gate dummy}
            list $gate $count
        }
    }
}

# Draw a block of rows and its gate tracks
proc draw_block {kind bottom what track_low track_high} {
    global plan pitch row track
    set y $bottom
    set rows_of {}
    foreach pieces [variant $kind $plan($kind) $what] {
        draw_row $kind $y $pieces
        foreach piece $pieces {
            set gate [lindex $piece 0]
            if {[string is integer $gate]} {
                dict lappend rows_of $gate $y
                if {$kind eq "n"} {dict lappend rows_of n$gate $y}
            } elseif {$gate eq "half"} {
                dict lappend rows_of 0 $y
            }
        }
        set y [expr {$y + $pitch($kind)}]
    }
    set gate0 [dict get $row($kind) gate0]
    set step [dict get $row($kind) pitch]

    # Drain stacks, one a row on each bar track it reaches
    # A P row's pads take 2 Via2 cuts on each track (up to 0.33 mA a track) to Metal3 bars through
    # the block. An N row's wide Metal2 end takes its Via2 cuts left of the track, and its Metal3 and
    # Metal4 column stands 0.48 um from the rail spine, under the trunk. Bars the block high on other
    # levels, or beside the spines, put the drain node next to the gate tracks and the rails.
    foreach t [dict get $row($kind) bars] {
        if {![info exists ::bar_rows($kind,$t)]} continue
        set ys $::bar_rows($kind,$t)
        unset ::bar_rows($kind,$t)
        set x [expr {$gate0 + $t * $step}]
        foreach {layer x1 x2 y1 y2} [dict get $row($kind) drain_bar] {
            set low [expr {[tcl::mathfunc::min {*}$ys] + $y1}]
            set high [expr {[tcl::mathfunc::max {*}$ys] + $y2}]
            set wide [expr {min($high, $low + 2 * $pitch($kind))}]
            set narrow [dict get $row($kind) narrow]
            rect $layer [expr {$x + $x1}] $low [expr {$x + $x2}] $wide
            rect $layer [expr {$x - $narrow}] $low [expr {$x + $narrow}] $high
        }
        foreach {layer x1 x2 y1 y2} [dict get $row($kind) drain_stack] {
            foreach y $ys {rect $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]}
        }
        if {[info exists ::base_rows($kind,$t)]} {
            foreach {layer x1 x2 y1 y2} [dict get $row($kind) base_stack] {
                foreach y $::base_rows($kind,$t) {rect $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]}
            }
            unset ::base_rows($kind,$t)
        }
        if {$kind eq "p"} {lappend ::p_bars $x [expr {[tcl::mathfunc::min {*}$ys] + [lindex [dict get $row(p) drain_bar] 3]}]}
    }

    dict for {net heights} $rows_of {
        if {![info exists track($kind,$net)]} continue
        set x [expr {$gate0 + $track($kind,$net) * $step}]
        if {[string is integer $net]} {
            set low [expr {$track_low eq "" ? [tcl::mathfunc::min {*}$heights] - 0.4 : $track_low}]
            set high [expr {$track_high eq "" ? [tcl::mathfunc::max {*}$heights] + 0.8 : $track_high}]
        } else {
            set low [expr {[tcl::mathfunc::min {*}$heights] - 0.5}]
            set high [expr {[tcl::mathfunc::max {*}$heights] + 0.2}]
        }
        rect m4 [expr {$x - 0.13}] $low [expr {$x + 0.13}] $high
    }
}

# Draw R_s with its heads wired for its role
# The body's lower head goes up to the pad bus, or to Metal5 and TopMetal1 for zq and mid in the
# replica. A dummy's heads go to its own substrate ring.
proc draw_resistor {y role} {
    global resistor
    place $resistor 0 $y
    set top [expr {$y + 3.28}]
    set low [expr {$y - 3.28}]
    if {$role eq "dummy"} {
        rect m1 -1.98 [expr {$top - 0.185}] 1.98 [expr {$y + 4.07}]
        rect m1 -1.98 [expr {$y - 4.07}] 1.98 [expr {$low + 0.185}]
        return
    }

    # Head plates over half the body and the column's width
    # Each head's cell holds 9 Via1 cuts; the Metal1 plate adds 54 (6 x 9). The trunk's head takes 136
    # Via2 cuts (8 x 17), about 100 Via3 and 100 Via4, the pad's head about 95 Via2 and Via3 and 80
    # Via4. 1.375 mA is then under 0.02 mA a cut. The pad's Metal3 to Metal5 stop short of the trunk
    # that passes them on Metal5, and the trunk's Metal4 and Metal5, which carry the N current alone,
    # start 1 um from the body's centre: both keep the drain node off the pad. The pad's Metal2 ends
    # with its Metal1 plate.
    foreach side {1 -1} {
        set right [expr {$side > 0 ? 3.5 : 1.5}]
        set top_right [expr {$side > 0 ? 3.38 : 1.25}]
        set start [expr {$side > 0 ? 1.0 : 0.3}]
        band m1 -1.98 1.98 $y $side 0.3 3.2
        band via1 -1.88 1.88 $y $side 0.35 2.93
        band m2 -3.5 [expr {$side > 0 ? 3.5 : 1.98}] $y $side 0.3 3.75
        band m3 -3.5 $right $y $side 0.3 3.75
        band via2 -3.4 [expr {$right - 0.1}] $y $side 0.35 3.7
        band m4 -3.5 $right $y $side $start 3.75
        band via3 -3.4 [expr {$right - 0.1}] $y $side [expr {$start + 0.05}] 3.7
        band m5 -3.38 $top_right $y $side $start 3.75
        band via4 -3.28 [expr {$top_right - 0.1}] $y $side [expr {$start + 0.05}] 3.7
    }

    # TopVia1 and TopVia2 under the pad's head
    # 16 TopVia1 cuts (0.09 mA each against 0.7 mA, 0.25 ohm at 4 ohm a cut) and 6 TopVia2 cuts
    # (0.37 ohm at 2.2 ohm a cut). TopMetal1 keeps 1.9 um from the next column's plate and ends
    # 0.75 um below the head's plates, off the N block.
    band via5 -2.6 1.15 $y -1 0.4 3.65
    band m6 -3.2 2.75 $y -1 0.1 4.5
    if {$role eq "pad"} {band via6 -3.15 2.67 $y -1 0.58 4.45}
}

# Paint a rectangle at heights a to b from y, above it for side 1 and below for side -1
proc band {layer x1 x2 y side a b} {
    rect $layer $x1 [expr {min($y + $side * $a, $y + $side * $b)}] $x2 [expr {max($y + $side * $a, $y + $side * $b)}]
}

# Draw one column: its pull-up block, R_s and pull-down block
# The trunk on Metal5 joins the drain lines of both blocks to the upper head of R_s.
proc draw_column {name up role down} {
    global row rows pitch n_top r_y p_y edge_low edge_high
    load $name
    draw_block n [dict get $row(n) ring] $down $edge_low ""
    draw_resistor $r_y $role
    set ::p_bars {}
    draw_block p $p_y $up "" $edge_high
    rect m1 -2.0 $n_top 2.0 [expr {$r_y - 3.91}]
    if {$role eq "dummy"} return

    # P drain bars down to the upper head's Metal3 plate
    # The P current reaches R_s on Metal3 alone, 4 bars of 0.38 um (0.28 mA each at 1.1 mA), and
    # the trunk serves the N block only.
    foreach {x bottom} $::p_bars {rect m3 [expr {$x - 0.19}] [expr {$r_y + 3.4}] [expr {$x + 0.19}] $bottom}

    # Trunk from the N block's stacks to the upper head
    # 1.6 um of Metal5 from the sixth N row up, past the pad's head: 1.375 mA against 1.6 mA. The
    # five rows below carry less than a third of the current and take 0.8 um. It keeps 0.32 um from
    # the rail spine.
    set top [expr {$r_y + 3.28 + 0.3}]
    set low [expr {$r_y + 3.28 - 0.3}]
    if {$down ne "dummy"} {
        set low [expr {[dict get $row(n) ring] + [tcl::mathfunc::min {*}[lmap {layer x1 x2 y1 y2} [dict get $row(n) drain_stack] {set y1}]]}]
        set middle [expr {$low + 5 * $pitch(n)}]
        rect m5 2.5 $low 3.3 $middle
        set low $middle
    }
    rect m5 1.7 $low 3.3 $top
}

puts "ludvane_core: drawing the columns"
draw_column ludvane_core_slice slice pad slice
draw_column ludvane_core_zq without_half replica dummy
draw_column ludvane_core_copy slice replica dummy
draw_column ludvane_core_pd dummy replica without_half
draw_column ludvane_core_dummy dummy dummy dummy

# Core
# One side's row: a dummy column at each end, slices 0 to 5, the replica's zq pull-up, pull-up copy
# and pull-down, slices 6 to 11.
puts "ludvane_core: placing the row"
load ludvane_core
set order {dummy slice slice slice slice slice slice zq copy pd slice slice slice slice slice slice dummy}
set columns [llength $order]
set slice 0
for {set c 0} {$c < $columns} {incr c} {
    set kind [lindex $order $c]
    place ludvane_core_$kind [expr {$c * $column}] 0
    if {$kind eq "slice"} {set slice_of($slice) $c; incr slice}
}
set left [expr {-$ring_x}]
set right [expr {($columns - 1) * $column + $ring_x}]
set centre [expr {($columns - 1) * $column / 2.0}]

# Rail spines on the shared ring sides
# Each side of a column carries its block's rail up to Metal5, and to the top metals where the rail's
# bus lies above it. Near the replica capacitor the vss stacks stop 1.8 um below its TopMetal1 plate.
# Via1 to Via4 come in one array for each ring that meets the spine, 4 cuts (N) or 3 (P) a level
# around it: half a row's current, 0.33 mA at most, is 0.11 mA a cut. TopVia1 comes in arrays too,
# 2 cuts an N row or 3 every two P rows, so that the current climbs the spine where it enters; one
# long array would be one contact to the extraction.
set cap_y 14.6
set cap_x [expr {($slice_of(5) + 1.5) * $column}]
set bus [expr {($edge_high - $edge_low - 10.0) / 3}]
set vss_reach [expr {$r_y - 8.09}]
array set bus_top [list vss [expr {$edge_low + $bus}] vdd $edge_high]
for {set c 0} {$c <= $columns} {incr c} {
    set x [expr {$c * $column - $ring_x}]

    # Elsewhere the vss stack climbs the N block to the pad bus.
    set vss_top [expr {abs($x - $cap_x) < 6.6 + 1.64 + 0.95 ? $cap_y - 5.8 - 1.8 : $vss_reach}]
    set spans [list vss 0 $n_top 0.5 $vss_top $pitch(n) \
        vdd [expr {$p_y - [dict get $row(p) ring]}] $p_top $p_y [expr {$p_top - 0.8}] $pitch(p)]
    foreach {net low high stack_low stack_high step} $spans {
        set top_step [expr {$step < 1.9 ? 2 * $step : $step}]
        rect m1 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
        foreach layer {m2 m3 m4} {rect $layer [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high}
        rect m5 [expr {$x - 0.31}] $low [expr {$x + 0.31}] $high
        for {set ring $low} {$ring < $high + 0.01} {set ring [expr {$ring + $step}]} {
            set bottom [expr {max($ring - $step / 2 + 0.12, $low + 0.2)}]
            set top [expr {min($ring + $step / 2 - 0.12, $high - 0.2)}]
            foreach layer {via1 via2 via3 via4} {rect $layer [expr {$x - 0.1}] $bottom [expr {$x + 0.1}] $top}
        }
        rect m6 [expr {$x - 0.95}] $stack_low [expr {$x + 0.95}] $stack_high
        for {set from [expr {$stack_low + 0.32}]} {$from < $stack_high - 0.94} {set from [expr {$from + $top_step}]} {
            set to [expr {min($from + $top_step - 0.24, $stack_high - 0.32)}]
            rect via5 [expr {$x - 0.31}] $from [expr {$x + 0.31}] $to
        }
        rect via6 [expr {$x - 0.95}] $stack_low [expr {$x + 0.95}] [expr {min($stack_high, $bus_top($net))}]
    }
}

# Buses on TopMetal2
# The vss and vdd buses are 14.7 um wide, each with its pin at the centre. The pad bus keeps their
# 5 um spacing (TM2.bR for wide parallel runs) to the vdd bus but starts 1 um above the vss stacks'
# TopMetal1: over them it added about 6 fF to the pad. At the kit's 11 mohm/sq, the 55.0 um from its
# centre pin to the farthest slice are 8.44 squares or 0.093 ohm. What the twelve slices share, the
# sum over the bus of each segment's resistance times the square of its share of their current, is
# 0.024 ohm. Vias are not shared.
set pad_high [expr {$edge_low + 2 * $bus + 5}]
set pad_low [expr {$vss_reach + 1.0}]
foreach {net low high} [list vss $edge_low [expr {$edge_low + $bus}] pad $pad_low $pad_high \
    vdd [expr {$edge_high - $bus}] $edge_high] {
    set bus_y($net) [expr {($low + $high) / 2}]
    rect m7 $left $low $right $high
}
set far [expr {$centre - $slice_of(0) * $column}]
set shared 0.0
for {set s 0} {$s < 6} {incr s} {
    set from [expr {$centre - $slice_of([expr {5 - $s}]) * $column}]
    set to [expr {$s == 0 ? 0.0 : $centre - $slice_of([expr {6 - $s}]) * $column}]
    set shared [expr {$shared + 2 * ($from - $to) * pow((6 - $s) / 12.0, 2)}]
}
set width [expr {$pad_high - $pad_low}]
puts [format "ludvane_core: pad bus %.1f um wide, %.2f squares to the farthest slice: %.3f ohm, shared %.4f ohm" \
    $width [expr {$far / $width}] [expr {0.011 * $far / $width}] [expr {0.011 * $shared / $width}]]

# Replica load on mid
# Over the replica's dummy pull-downs, where its Metal5 plate meets the vss spine between them.
place $capacitor $cap_x $cap_y
set zq_x [expr {($slice_of(5) + 1) * $column}]
set copy_x [expr {$zq_x + $column}]
set pd_x [expr {$copy_x + $column}]
set head_y [expr {$r_y - 3.28}]
rect m6 [expr {$copy_x - 1.25}] [expr {$head_y - 0.95}] [expr {$pd_x + 0.65}] [expr {$head_y + 0.95}]
rect m6 [expr {$copy_x - 1.25}] [expr {$cap_y + 5.0}] [expr {$copy_x + 0.65}] [expr {$head_y}]

# Replica gates
# The zq pull-up and the pull-up copy share rp0 to rp6: join their tracks above the row.
set p_gate0 [dict get $row(p) gate0]
set p_step [dict get $row(p) pitch]
for {set k 0} {$k < 7} {incr k} {
    set y [expr {$edge_high + 0.6 + 0.6 * $k}]
    set x1 [expr {$zq_x + $p_gate0 + $track(p,$k) * $p_step}]
    set x2 [expr {$x1 + $column}]
    foreach x [list $x1 $x2] {
        rect m4 [expr {$x - 0.13}] [expr {$edge_high - 0.5}] [expr {$x + 0.13}] [expr {$y + 0.15}]
        via via3 $x $y
    }
    rect m3 [expr {$x1 - 0.15}] [expr {$y - 0.13}] [expr {$x2 + 0.15}] [expr {$y + 0.13}]
}

# Ports, in the schematic's order, each on metal of the top cell
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
}

proc gate_pin {name kind x} {
    global row track edge_low edge_high
    dict with row($kind) {}
    set x [expr {$x + $gate0 + $track($kind,[string index $name end]) * $pitch}]
    if {$kind eq "p"} {
        pin $name m4 [expr {$x - 0.13}] [expr {$edge_high - 0.5}] [expr {$x + 0.13}] $edge_high
    } else {
        pin $name m4 [expr {$x - 0.13}] $edge_low [expr {$x + 0.13}] [expr {$edge_low + 0.5}]
    }
}

puts "ludvane_core: labelling the ports"
foreach net {vdd vss pad} {
    pin $net m7 [expr {$centre - 1}] [expr {$bus_y($net) - 1}] [expr {$centre + 1}] [expr {$bus_y($net) + 1}]
}
pin zq m6 [expr {$zq_x - 1.25}] [expr {$head_y - 0.95}] [expr {$zq_x + 0.65}] [expr {$head_y + 0.95}]
pin mid m6 [expr {$copy_x - 1.25}] [expr {$head_y - 0.95}] [expr {$copy_x + 0.65}] [expr {$head_y + 0.95}]
for {set s 0} {$s < 12} {incr s} {
    set x [expr {$slice_of($s) * $column}]
    for {set k 0} {$k < 7} {incr k} {gate_pin gp${s}_$k p $x}
    for {set k 0} {$k < 7} {incr k} {gate_pin gn${s}_$k n $x}
}
for {set k 0} {$k < 7} {incr k} {
    set y [expr {$edge_high + 0.6 + 0.6 * $k}]
    set x [expr {$zq_x + $p_gate0 + $track(p,$k) * $p_step + $column / 2}]
    pin rp$k m3 [expr {$x - 0.3}] [expr {$y - 0.13}] [expr {$x + 0.3}] [expr {$y + 0.13}]
}
for {set k 0} {$k < 7} {incr k} {gate_pin rn$k n $pd_x}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "ludvane_core: %.2f x %.2f um, %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
gds write ludvane_core_magic.gds
puts "ludvane_core: wrote ludvane_core_magic.gds"
quit -noprompt
