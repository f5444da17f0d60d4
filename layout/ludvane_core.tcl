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

# Rows, bottom to top
# A piece is a leg's gate (its binary weight) and its fingers. N fingers come in units of two in series
# around the leg's middle node. The half unit sits at a row end so that the replica's copy of it can
# be a shorted dummy without moving any other strip.
set plan(p) {
    {{6 11}} {{6 11}} {{5 11}} {{0 11}} {{1 1} {6 10}} {{half 2} {0 9}} {{2 2} {4 8} {0 1}}
    {{dummy 2} {5 5} {3 4}}
}
set plan(n) {
    {{dummy 8} {2 4}} {{3 8} {4 4}} {{4 12}} {{1 2} {0 6} {half 4}} {{0 12}} {{0 12}} {{0 12}}
    {{5 12}} {{5 12}} {{6 4} {5 8}} {{6 12}} {{6 12}} {{6 12}} {{6 12}} {{6 12}}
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

    # Drain line and its stack to the trunk
    if {[llength $drains]} {
        set line_y [expr {$y + $ysd + $drv_via}]
        set left [expr {min([lindex $drains 0] - 0.145, $stack_x - 0.18)}]
        set right [expr {max([lindex $drains end] + 0.145, $stack_x + 0.18)}]
        rect m2 $left [expr {$line_y - 0.1}] $right [expr {$line_y + 0.1}]
        foreach x $drains {via via1 $x $line_y}
        rect m3 [expr {$stack_x - 0.18}] [expr {$line_y - 0.21}] [expr {$stack_x + 0.18}] [expr {$line_y + 0.21}]
        rect m4 [expr {$stack_x - 0.18}] [expr {$line_y - 0.21}] [expr {$stack_x + 0.18}] [expr {$line_y + 0.21}]
        foreach layer {via2 via3 via4} {via $layer $stack_x $line_y}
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
    rect m2 1.9 [expr {$top - 0.185}] 3.18 [expr {$top + 0.185}]
    foreach layer {m3 m4} {rect $layer 2.82 [expr {$top - 0.21}] 3.18 [expr {$top + 0.21}]}
    foreach layer {via2 via3 via4} {via $layer 3.0 $top}
    foreach layer {m3 m4} {rect $layer -1.93 [expr {$low - 0.185}] 1.93 [expr {$low + 0.185}]}
    rect m5 -1.93 [expr {$low - 0.31}] 1.25 [expr {$low + 0.31}]
    foreach layer {via2 via3 via4} {via $layer -0.35 $low 1.35}
    rect m6 -1.25 [expr {$low - 0.95}] 0.65 [expr {$low + 0.95}]
    rect via5 -0.61 [expr {$low - 0.31}] 0.01 [expr {$low + 0.31}]
    if {$role eq "pad"} {rect via6 -1.25 [expr {$low - 0.95}] 0.65 [expr {$low + 0.95}]}
}

# Draw one column: its pull-up block, R_s and pull-down block
# The trunk on Metal5 joins the drain lines of both blocks to the upper head of R_s.
proc draw_column {name up role down} {
    global row rows pitch n_top r_y p_y edge_low edge_high
    load $name
    draw_block n [dict get $row(n) ring] $down $edge_low ""
    draw_resistor $r_y $role
    draw_block p $p_y $up "" $edge_high
    rect m1 -2.0 $n_top 2.0 [expr {$r_y - 3.91}]
    set low [expr {$r_y + 3.28 - 0.3}]
    set high [expr {$r_y + 3.28 + 0.3}]
    if {$down ne "dummy"} {set low [expr {[dict get $row(n) ring] + [dict get $row(n) ysd] + [dict get $row(n) drv_via] - 0.3}]}
    if {$up ne "dummy"} {set high [expr {$p_y + ($rows(p) - 1) * $pitch(p) + [dict get $row(p) ysd] + [dict get $row(p) drv_via] + 0.3}]}
    if {$role ne "dummy"} {rect m5 1.5 $low 3.35 $high}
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
# bus lies above it. The vss stacks stop 1.8 um below the replica capacitor's TopMetal1 plate.
set cap_y 14.6
set spans [list vss 0 $n_top 0.5 [expr {$cap_y - 5.8 - 1.8}] \
    vdd [expr {$p_y - [dict get $row(p) ring]}] $p_top $p_y [expr {$p_top - 0.8}]]
for {set c 0} {$c <= $columns} {incr c} {
    set x [expr {$c * $column - $ring_x}]
    foreach {net low high stack_low stack_high} $spans {
        rect m1 [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high
        foreach layer {m2 m3 m4} {rect $layer [expr {$x - 0.15}] $low [expr {$x + 0.15}] $high}
        rect m5 [expr {$x - 0.31}] $low [expr {$x + 0.31}] $high
        foreach layer {via1 via2 via3 via4} {
            rect $layer [expr {$x - 0.1}] [expr {$low + 0.2}] [expr {$x + 0.1}] [expr {$high - 0.2}]
        }
        rect m6 [expr {$x - 0.95}] $stack_low [expr {$x + 0.95}] $stack_high
        rect via5 [expr {$x - 0.31}] [expr {$stack_low + 0.32}] [expr {$x + 0.31}] [expr {$stack_high - 0.32}]
        rect via6 [expr {$x - 0.95}] $stack_low [expr {$x + 0.95}] $stack_high
    }
}

# Buses on TopMetal2
# Three buses 14.7 um wide and 5 um apart (TM2.bR for wide parallel runs), each with its pin at the
# centre. At the kit's 11 mohm/sq, the 55.0 um from the centre pin to the farthest slice are 3.73
# squares or 0.041 ohm. What the twelve slices share, the sum over the bus of each segment's
# resistance times the square of its share of their current, is 0.010 ohm. Vias are not shared.
set bus [expr {($edge_high - $edge_low - 10.0) / 3}]
foreach {net low} [list vss $edge_low pad [expr {$edge_low + $bus + 5}] vdd [expr {$edge_high - $bus}]] {
    set high [expr {$low + $bus}]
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
puts [format "ludvane_core: buses %.1f um wide, %.2f squares to the farthest slice: %.3f ohm, shared %.4f ohm" \
    $bus [expr {$far / $bus}] [expr {0.011 * $far / $bus}] [expr {0.011 * $shared / $bus}]]

# Replica load on mid
# Over the replica's dummy pull-downs, where its Metal5 plate meets the vss spine between them.
set cap_x [expr {($slice_of(5) + 1.5) * $column}]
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
