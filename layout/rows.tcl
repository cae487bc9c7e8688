# drawing procs shared by the detector's and the comparator's scripts, which set top_cell
# and strap_pitch (um of a device's row length for each of its nets) before sourcing this file

# drawing in um on the 5 nm grid
proc u {um} { expr {int(round($um * 200.0))} }

proc rect {layer x0 y0 x1 y1} {
    box values [u [expr {min($x0, $x1)}]] [u [expr {min($y0, $y1)}]] \
        [u [expr {max($x0, $x1)}]] [u [expr {max($y0, $y1)}]]
    paint $layer
}

proc around {layer x y dx dy} {
    rect $layer [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]
}

proc at {x y w h} {
    box values [u [expr {$x - $w / 2.0}]] [u [expr {$y - $h / 2.0}]] \
        [u [expr {$x + $w / 2.0}]] [u [expr {$y + $h / 2.0}]]
}

proc via1 {x y} {
    around metal1 $x $y 0.13 0.16
    around metal2 $x $y 0.16 0.13
    around via1 $x $y 0.13 0.13
}

# on a horizontal metal1 bar of the via's own height
proc via1_flat {x y} {
    around metal1 $x $y 0.18 0.13
    around metal2 $x $y 0.13 0.18
    around via1 $x $y 0.13 0.13
}

proc via2 {x y} {
    around metal2 $x $y 0.25 0.25
    around metal3 $x $y 0.25 0.25
    around via2 $x $y 0.14 0.14
}

proc via3 {x y} {
    around metal3 $x $y 0.25 0.25
    around metal4 $x $y 0.25 0.25
    around via3 $x $y 0.16 0.16
}

# bounding box in um of one layer of a placed instance, in the top cell's coordinates
proc extent {name layer} {
    lassign [instance list abutment $name] ax ay
    set cell [instance list celldef $name]
    load $cell
    lassign [property FIXED_BBOX] fx fy
    box values -1000000 -1000000 1000000 1000000
    select area $layer
    set found [select bbox]
    select clear
    load $::top_cell
    if {[llength $found] != 4} { error "$name has no $layer" }
    lassign $found x0 y0 x1 y1
    return [lmap value [list [expr {$x0 - $fx + $ax}] [expr {$y0 - $fy + $ay}] \
        [expr {$x1 - $fx + $ax}] [expr {$y1 - $fy + $ay}]] { expr {$value / 200.0} }]
}

set pitch_wire 0.9
set verticals {}
set used_x {}

# free slot nearest the middle of a span; every vertical runs to the channel, so no two share an x
proc slot {x0 x1} {
    global used_x pitch_wire
    set middle [expr {($x0 + $x1) / 2.0}]
    set reach [expr {($x1 - $x0) / 2.0 - 0.4}]
    for {set step 0} {$step <= 2 * $reach / 0.1 + 1} {incr step} {
        set x [expr {round(($middle + (($step + 1) / 2) * ($step % 2 ? 0.1 : -0.1)) * 200) / 200.0}]
        if {abs($x - $middle) > $reach + 1e-6} { continue }
        set free 1
        foreach used $used_x {
            if {abs($used - $x) < $pitch_wire} { set free 0; break }
        }
        if {$free} { lappend used_x $x; return $x }
    }
    error "no vertical slot between $x0 and $x1 ([lsort -real $used_x])"
}

# vertical wire in metal3 to the channel, placed later in the span x0 to x1. it starts on a
# metal2 strap (strap), a metal1 bar (bar), a resistor's head (head), its own net's metal3
# (plate) or metal4 (top)
proc vertical {net x0 x1 y kind} {
    global verticals
    lappend verticals [list $net $x0 $x1 $y $kind]
}

proc local_nets {inst supply} {
    set nets [concat [dict get $inst cols] [list [dict get $inst ring]]]
    return [lsearch -all -inline -not -regexp [lsort -unique $nets] "^($supply|~)\$"]
}

# place one row of devices left to right from x, bottom at y
proc place_row {specs x y gap} {
    set row {}
    foreach spec $specs {
        lassign $spec name dev w l cols gates ring
        set nf [llength $gates]
        box values [u $x] [u $y] [u $x] [u $y]
        magic::gencell sky130::sky130_fd_pr__$dev $name w $w l $l nf $nf \
            topc 0 botc 1 guard 1 viagl 100
        lassign [instance list abutment $name] bx0 by0 bx1 by1
        set fx0 [expr {$bx0 / 200.0}]
        set fx1 [expr {$bx1 / 200.0}]
        set inst [dict create name $name dev $dev w $w l $l nf $nf cols $cols gates $gates \
            ring $ring x0 $fx0 y0 [expr {$by0 / 200.0}] x1 $fx1 y1 [expr {$by1 / 200.0}]]

        # gate pads and diffusion, read from the cell
        lassign [extent $name polycont] px0 py0 px1 py1
        lassign [extent $name [expr {[string match pfet* $dev] ? "pdiff" : "ndiff"}]] dx0 - dx1 dy1
        dict set inst pad_bottom [expr {($py0 + $py1) / 2.0 - 0.13}]
        dict set inst pad_top [expr {($py0 + $py1) / 2.0 + 0.13}]
        dict set inst pitch [expr {($dx1 - $dx0 - 0.29) / $nf}]
        dict set inst column0 [expr {$dx0 + 0.145}]
        dict set inst diff_top $dy1
        dict set inst pad_half [expr {($px1 - $px0 - ($nf - 1) * [dict get $inst pitch]) / 2.0 + 0.06}]

        set footprint [expr {$::strap_pitch * [llength [lsort -unique [concat $cols $gates [list $ring]]]] + 1.0}]
        set edge [expr {max($fx1, $fx0 + $footprint)}]
        dict set inst edge $edge
        lappend row $inst
        set x [expr {$edge + $gap}]
    }
    return $row
}

# straps above each device, gate bar below, ring to its own net's strap
proc draw_row {row supply} {
    set top -1e9
    set tracks 0
    foreach inst $row {
        set top [expr {max($top, [dict get $inst y1])}]
        set tracks [expr {max($tracks, [llength [local_nets $inst $supply]])}]
    }
    set supply_y [expr {$top + 0.9 + $tracks * 1.0}]

    foreach inst $row {
        dict with inst {}
        array unset track
        set track($supply) $supply_y
        set k 0
        foreach net [local_nets $inst $supply] {
            set track($net) [expr {$top + 0.9 + $k * 1.0}]
            rect metal2 $x0 [expr {$track($net) - 0.25}] $edge [expr {$track($net) + 0.25}]
            vertical $net $x0 $edge $track($net) strap
            incr k
        }

        # ring up to its net's strap
        rect metal1 [expr {$x0 - 0.115}] [expr {$y1 - 0.3}] [expr {$x0 + 0.115}] $track($ring)
        via1 $x0 $track($ring)

        # source and drain columns up to their straps; the inner columns of a stack stay bare
        for {set c 0} {$c <= $nf} {incr c} {
            if {[lindex $cols $c] eq "~"} { continue }
            set column [expr {$column0 + $c * $pitch}]
            set strap $track([lindex $cols $c])
            rect metal1 [expr {$column - 0.115}] [expr {$diff_top - 0.1}] [expr {$column + 0.115}] $strap
            via1 $column $strap
        }

        # gate bars over runs of one net; dummies tie to their outer column
        set runs {}
        for {set g 0} {$g < $nf} {incr g} {
            set net [lindex $gates $g]
            set centre [expr {$column0 + ($g + 0.5) * $pitch}]
            set pad_left [expr {$centre - $pad_half}]
            set pad_right [expr {$centre + $pad_half}]
            if {$net eq "-"} {
                set column [expr {$column0 + ($g == 0 ? 0 : $nf) * $pitch}]
                rect metal1 [expr {$column - 0.115}] $pad_bottom [expr {$column + 0.115}] [expr {$diff_top - $w + 0.05}]
                rect metal1 $column $pad_bottom $centre $pad_top
                continue
            }
            if {[llength $runs] && [lindex $runs end 0] eq $net} {
                lset runs end 2 $pad_right
            } else {
                lappend runs [list $net $pad_left $pad_right]
            }
        }

        # a bar that ends the device runs on under the straps' footprint, to give its wire a slot
        foreach run $runs {
            lassign $run net bar_left bar_right
            if {[lindex $gates end] ne "-" && $run eq [lindex $runs end]} {
                set bar_right [expr {max($bar_right, $edge - 0.3)}]
            }
            rect metal1 $bar_left $pad_bottom $bar_right $pad_top
            vertical $net $bar_left $bar_right [expr {($pad_bottom + $pad_top) / 2.0}] bar
        }
    }

    # supply strap along the row
    set row_left [dict get [lindex $row 0] x0]
    set row_right [dict get [lindex $row end] edge]
    rect metal2 [expr {$row_left - 0.3}] [expr {$supply_y - 0.25}] $row_right [expr {$supply_y + 0.25}]
    vertical $supply $row_left $row_right $supply_y strap
    return [list $supply_y $top]
}

proc mos {name dev w l terminals ring} { return [concat [list $name $dev $w $l] $terminals [list $ring]] }

proc alternating {nf source drain gate} {
    set cols {}
    for {set c 0} {$c <= $nf} {incr c} { lappend cols [expr {$c % 2 ? $drain : $source}] }
    return [list $cols [lrepeat $nf $gate]]
}

# fingers in series on one diffusion, left net first
proc stack {nf left right gate} {
    return [list [concat [list $left] [lrepeat [expr {$nf - 1}] ~] [list $right]] [lrepeat $nf $gate]]
}
