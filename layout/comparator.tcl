# run in the output folder: magic -dnull -noconsole -rcfile sky130A.magicrc comparator.tcl

load comparator
units internal
drc off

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
    load comparator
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
# metal2 strap (strap), a metal1 bar (bar), its own net's metal3 (plate) or metal4 (top)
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

        set footprint [expr {2.0 * [llength [lsort -unique [concat $cols $gates [list $ring]]]] + 1.0}]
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

# rows of common-source fingers in pairs around a shared drain, dummies at both ends
proc paired {pattern source drains gates} {
    set cols [list $source $source]
    set gate_list [list -]
    foreach device $pattern {
        lappend cols [dict get $drains $device] $source
        lappend gate_list [dict get $gates $device] [dict get $gates $device]
    }
    lappend cols $source
    lappend gate_list -
    return [list $cols $gate_list]
}

# nmos load: the diodes (A, B) common-centroid between the output copies (E, F), and the
# cross-coupled pair (C, D) common-centroid, each in pairs of fingers with a dummy at each end
set load [paired {E A B B A F} VSS {A left B right E stage F mirror} {A left B right E left F right}]
set cross [paired {C D D C} VSS {C left D right} {C right D left}]
set nmos_load [list \
    [mos load nfet_01v8 4 2 $load VSS] \
    [mos cross nfet_01v8 4.2 2 $cross VSS]]

set nmos [list \
    [mos tail_bias nfet_01v8 0.62 4 [alternating 1 VSS pbias VBN] VSS] \
    [mos keeper nfet_01v8 0.42 4 [stack 4 stage VSS VBN] VSS] \
    [mos arm_sink nfet_01v8 0.42 4 [stack 4 arm_diode VSS VBN] VSS] \
    [mos drive_n nfet_01v8 0.42 0.5 [alternating 1 VSS drive stage] VSS] \
    [mos out_n nfet_01v8 1 0.15 [alternating 1 VSS OSC_OK drive] VSS] \
    [mos enable_n nfet_01v8 0.42 0.15 [alternating 1 VSS enable_b EN] VSS] \
    [mos arm_reset nfet_01v8 0.42 0.5 [alternating 1 VSS arm enable_b] VSS] \
    [mos ready_n nfet_01v8 0.42 2 [alternating 1 VSS hold_off arm] VSS] \
    [mos off_stage nfet_01v8 0.42 0.5 [alternating 1 VSS stage hold_off] VSS]]

# input pair (A on PEAK, B on REF) common-centroid in pairs of fingers, A B B A A B B A, with a
# dummy at each end, in an n-well of its own on the tail
set pair [paired {A B B A A B B A} tail {A left B right} {A PEAK B REF}]
set pmos_pair [list [mos pair pfet_01v8_lvt 10 2 $pair tail]]

set pmos [list \
    [mos bias_p pfet_01v8 2 2 [list {pbias VDD tail} {pbias pbias}] VDD] \
    [mos mirror_p pfet_01v8 1 2 [list {mirror VDD stage} {mirror mirror}] VDD] \
    [mos drive_p pfet_01v8_lvt 0.84 0.5 [alternating 1 VDD drive stage] VDD] \
    [mos out_p pfet_01v8 0.84 0.25 [alternating 1 VDD OSC_OK drive] VDD] \
    [mos enable_p pfet_01v8 0.84 0.15 [alternating 1 VDD enable_b EN] VDD] \
    [mos off_pbias pfet_01v8 0.42 0.5 [alternating 1 VDD pbias EN] VDD] \
    [mos arm_p pfet_01v8 0.84 2 [list {arm_diode VDD arm} {arm_diode arm_diode}] VDD] \
    [mos ready_p pfet_01v8 0.42 2 [alternating 1 VDD hold_off arm] VDD]]

set left 4.0
set gap 2.0
set row [place_row $nmos_load $left 0.0 $gap]
set y [expr {[lindex [draw_row $row VSS] 0] + 0.25 + $gap}]
set row [place_row $nmos $left $y $gap]
set y [expr {[lindex [draw_row $row VSS] 0] + 0.25 + $gap}]

set nets {VDD VSS PEAK REF VBN OSC_OK EN pbias tail left right stage mirror drive enable_b arm_diode arm hold_off}
set channel [expr {$y + 0.5}]
set y [expr {$channel + [llength $nets] * 1.0 + 2.0}]

# the pair's n-well, on the tail, kept 1.27 um clear of the VDD n-well above it
set row [place_row $pmos_pair $left $y $gap]
set pair_supply [lindex [draw_row $row tail] 0]
set upper_right [dict get [lindex $row end] edge]
rect nwell [expr {$left - 1.0}] [expr {$y - 1.0}] [expr {$upper_right + 1.0}] [expr {$pair_supply + 0.6}]
set y [expr {$pair_supply + 0.25 + 3.0}]

set row [place_row $pmos $left $y $gap]
set pmos_supply [lindex [draw_row $row VDD] 0]
set row_right [dict get [lindex $row end] edge]
set upper_right [expr {max($upper_right, $row_right)}]
rect nwell [expr {$left - 1.0}] [expr {$y - 1.0}] [expr {$row_right + 1.0}] [expr {$pmos_supply + 1.0}]

# arming capacitor beside the pmos rows; its top plate drops in metal4 to a via 2 um under
# its bottom plate
set plates [expr {$channel + [llength $nets] * 1.0 + 3.0}]
set x [expr {$upper_right + 3.0}]
box values [u $x] [u $plates] [u $x] [u $plates]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 arm_cap w 32 l 32 wmax 32 lmax 32
lassign [extent arm_cap metal3] mx0 my0 mx1 my1
lassign [extent arm_cap mimcap] cx0 - cx1 -
lassign [extent arm_cap mimcapcontact] - ty0 - -
vertical arm [expr {$cx0 + 0.5}] [expr {$cx1 - 0.5}] [list $ty0 [expr {$my0 - 2.0}]] top
vertical VSS [expr {$mx0 + 0.5}] [expr {$mx1 - 0.5}] [expr {$my0 + 0.3}] plate

# verticals down or up to the channel track of their net, narrowest span placed first
set by_span {}
foreach v $verticals {
    lappend by_span [list [expr {[lindex $v 2] - [lindex $v 1]}] {*}$v]
}
foreach v [lsort -real -index 0 $by_span] {
    lassign $v span net x0 x1 y0 kind
    set x [slot $x0 $x1]
    set track_y [expr {$channel + 0.5 + [lsearch -exact $nets $net] * 1.0}]
    switch $kind {
        bar { via1_flat $x $y0; via2 $x $y0 }
        strap { via2 $x $y0 }
        top {
            lassign $y0 plate y0
            rect metal4 [expr {$x - 0.3}] [expr {$plate + 0.3}] [expr {$x + 0.3}] $y0
            via3 $x $y0
        }
    }
    rect metal3 [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] $track_y
    via2 $x $track_y
    lappend reach($net) $x
}

# channel tracks, port labels at the left edge
set ports {VDD VSS PEAK REF VBN OSC_OK EN}
foreach net $nets {
    set track_y [expr {$channel + 0.5 + [lsearch -exact $nets $net] * 1.0}]
    set xs [lsort -real $reach($net)]
    set track_left [expr {$net in $ports ? 0.0 : [lindex $xs 0] - 0.25}]
    rect metal2 $track_left [expr {$track_y - 0.25}] [expr {[lindex $xs end] + 0.25}] [expr {$track_y + 0.25}]
    around metal2 [expr {$track_left + 0.25}] $track_y 0.25 0.25
    label $net c metal2
    if {$net in $ports} {
        port make [expr {[lsearch -exact $ports $net] + 1}]
    }
}

gds write comparator.gds
quit -noprompt
