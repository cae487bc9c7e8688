# run in the output folder: magic -dnull -noconsole -rcfile sky130A.magicrc lvmirror.tcl

load lvmirror
units internal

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

# half width of a metal3 wire and of its via2 pads, with the cuts side by side on a 0.4 um pitch
proc wire_half {cuts} { expr {0.25 + 0.2 * ($cuts - 1)} }

proc via2 {x y {cuts 1}} {
    set half [wire_half $cuts]
    around metal2 $x $y $half 0.25
    around metal3 $x $y $half 0.25
    around via2 $x $y [expr {$half - 0.11}] 0.14
}

# generator offsets: diffusion above the ring's bottom line, gate pads below the diffusion
array set diff_offset {pfet_01v8_lvt 0.835 pfet_01v8 0.835 nfet_01v8 0.785}
array set pad_low {pfet_01v8_lvt 0.435 pfet_01v8 0.435 nfet_01v8 0.39}
array set pad_high {pfet_01v8_lvt 0.205 pfet_01v8 0.205 nfet_01v8 0.16}

set gap 2.0
set left 4.0
set wire_space 0.4
set verticals {}
set used_x {}

# the wires of the nets that carry the mirror's own current, about 0.23 ma at code 31, take two
# via2 cuts at each end
array set net_cuts {IIN 2 x 2 IOUT 2}

# free slot nearest the middle of a span; every vertical runs to the channel, so no two share an x
proc slot {x0 x1 half} {
    global used_x wire_space
    set middle [expr {($x0 + $x1) / 2.0}]
    set reach [expr {($x1 - $x0) / 2.0 - 0.15 - $half}]
    for {set step 0} {$step <= 2 * $reach / 0.1 + 1} {incr step} {
        set x [expr {round(($middle + (($step + 1) / 2) * ($step % 2 ? 0.1 : -0.1)) * 200) / 200.0}]
        if {abs($x - $middle) > $reach + 1e-6} { continue }
        set free 1
        foreach used $used_x {
            lassign $used used_at used_half
            if {abs($used_at - $x) < $half + $used_half + $wire_space} { set free 0; break }
        }
        if {$free} { lappend used_x [list $x $half]; return $x }
    }
    error "no vertical slot between $x0 and $x1 ([lsort -real -index 0 $used_x])"
}

# vertical wire placed later in the span x0 to x1; one from a gate bar also needs a via1
proc vertical {net x0 x1 y {gate 0} {cuts 1}} {
    global verticals
    lappend verticals [list $net $x0 $x1 $y $gate $cuts]
}

# place one row of devices left to right, bottom at y
proc place_row {specs y ring} {
    global gap left
    set x $left
    set row {}
    foreach spec $specs {
        lassign $spec name dev w l cols gates
        box values [u $x] [u $y] [u $x] [u $y]
        if {$dev eq "res"} {
            magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l $l viagl 100
            set nf 0
            set footprint 4.0
        } else {
            set nf [llength $gates]
            magic::gencell sky130::sky130_fd_pr__$dev $name w $w l $l nf $nf \
                topc 0 botc 1 guard 1 viagl 100
            set footprint [expr {1.2 * [llength [lsort -unique [concat $cols $gates]]] + 1.0}]
        }
        lassign [instance list abutment $name] bx0 by0 bx1 by1
        set fx0 [expr {$bx0 / 200.0}]
        set fx1 [expr {$bx1 / 200.0}]
        set edge [expr {max($fx1, $fx0 + $footprint)}]
        lappend row [dict create name $name dev $dev w $w l $l nf $nf cols $cols gates $gates \
            ring $ring x0 $fx0 y0 [expr {$by0 / 200.0}] x1 $fx1 y1 [expr {$by1 / 200.0}] edge $edge]
        set x [expr {$edge + $gap}]
    }
    return $row
}

proc local_nets {inst} {
    set cols [dict get $inst cols]
    if {[dict get $inst dev] eq "res"} { set cols [lrange $cols 1 1] }
    return [lsearch -all -inline -not -regexp [lsort -unique $cols] "^([dict get $inst ring]|~)\$"]
}

# straps above each device, gate bar below, ring to the row's supply track
proc draw_row {row {supply_cuts 1}} {
    global diff_offset pad_low pad_high net_cuts
    set top -1e9
    set tracks 0
    foreach inst $row {
        set top [expr {max($top, [dict get $inst y1])}]
        set tracks [expr {max($tracks, [llength [local_nets $inst]])}]
    }
    set ring_y [expr {$top + 0.9 + $tracks * 1.0}]

    foreach inst $row {
        dict with inst {}
        array unset track

        # resistor's bottom head rises in metal3 past the body
        if {$dev eq "res"} {
            set cx [expr {($x0 + $x1) / 2.0}]
            set head [expr {$y0 + 1.65}]
            vertical [lindex $cols 0] [expr {$cx - 0.4}] [expr {$cx + 0.4}] $head 1
        }

        set track($ring) $ring_y
        set k 0
        foreach net [local_nets $inst] {
            set track($net) [expr {$top + 0.9 + $k * 1.0}]
            rect metal2 $x0 [expr {$track($net) - 0.25}] $edge [expr {$track($net) + 0.25}]
            vertical $net $x0 $edge $track($net) 0 [expr {[info exists net_cuts($net)] ? $net_cuts($net) : 1}]
            incr k
        }

        # ring to the supply track
        rect metal1 [expr {$x0 - 0.115}] [expr {$y1 - 0.3}] [expr {$x0 + 0.115}] $ring_y
        via1 $x0 $ring_y

        if {$dev eq "res"} {
            set top_net [lindex $cols 1]
            rect metal1 [expr {$cx - 0.13}] [expr {$y1 - 1.0}] [expr {$cx + 0.13}] $track($top_net)
            via1 $cx $track($top_net)
            continue
        }

        set pitch [expr {$l + 0.29}]
        set diff_bottom [expr {$y0 + $diff_offset($dev)}]
        set diff_top [expr {$diff_bottom + $w}]
        set pad_bottom [expr {$diff_bottom - $pad_low($dev)}]
        set pad_top [expr {$diff_bottom - $pad_high($dev)}]

        # source and drain columns up to their straps; the inner columns of a stack stay bare
        for {set c 0} {$c <= $nf} {incr c} {
            if {[lindex $cols $c] eq "~"} { continue }
            set column [expr {$x0 + 0.455 + $c * $pitch}]
            set strap $track([lindex $cols $c])
            rect metal1 $column [expr {$diff_top - 0.1}] [expr {$column + 0.23}] $strap
            via1 [expr {$column + 0.115}] $strap
        }

        # gate bars; dummies tie to their outer column
        set runs {}
        for {set g 0} {$g < $nf} {incr g} {
            set net [lindex $gates $g]
            set pad_left [expr {$x0 + 0.455 + $g * $pitch + 0.28}]
            set pad_right [expr {$x0 + 0.455 + ($g + 1) * $pitch - 0.05}]
            if {$net eq "-"} {
                set column [expr {$x0 + 0.455 + ($g == 0 ? 0 : $nf) * $pitch}]
                rect metal1 $column $pad_bottom [expr {$column + 0.23}] [expr {$diff_bottom + 0.05}]
                if {$g == 0} {
                    rect metal1 $column $pad_bottom [expr {$pad_left + 0.1}] $pad_top
                } else {
                    rect metal1 [expr {$pad_right - 0.1}] $pad_bottom [expr {$column + 0.23}] $pad_top
                }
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
                set bar_right [expr {$edge - 0.3}]
            }
            rect metal1 $bar_left $pad_bottom $bar_right $pad_top
            vertical $net $bar_left $bar_right [expr {($pad_bottom + $pad_top) / 2.0 - 0.1}] 1
        }
    }

    # supply track along the row
    set row_left [dict get [lindex $row 0] x0]
    set row_right [dict get [lindex $row end] edge]
    rect metal2 [expr {$row_left - 0.3}] [expr {$ring_y - 0.25}] $row_right [expr {$ring_y + 0.25}]
    vertical [dict get [lindex $row 0] ring] $row_left $row_right $ring_y 0 $supply_cuts
    return [expr {$ring_y + 0.25}]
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

proc alternating {nf source drain gate} {
    set cols {}
    for {set c 0} {$c <= $nf} {incr c} { lappend cols [expr {$c % 2 ? $drain : $source}] }
    return [list $cols [lrepeat $nf $gate]]
}

# fingers in series on one diffusion, bottom net first
proc stack {nf bottom top gate} {
    return [list [concat [list $bottom] [lrepeat [expr {$nf - 1}] ~] [list $top]] [lrepeat $nf $gate]]
}

proc mos {name dev w l terminals} { return [concat [list $name $dev $w $l] $terminals] }

# nmos: the cascode bypass, the resistors, the ms41 stack, the iin/16 copies and the start-up
# devices in the lower row; the ib sinks (abba) and the stacks of the m5 and m6 branches above
set copies [paired {R5 R R6} VSS {R5 b R nr R6 LCA} {R5 nr R nr R6 nr}]
set nmos_low [list \
    [mos cbypass nfet_01v8 16 16 [list [lrepeat 3 VSS] [lrepeat 2 LCA]]] \
    [list r1 res 0.35 10 {LGB sg} {}] \
    [list r2 res 0.35 10 {y2 LVA} {}] \
    [mos mb41 nfet_01v8 1.55 8 [stack 4 VSS s41 VBN]] \
    [mos mr nfet_01v8 2 2 $copies] \
    [mos mdet nfet_01v8 1 2 {{VSS det} nr}] \
    [mos mst nfet_01v8 0.42 4 {{VSS st} VBN}] \
    [mos msw nfet_01v8 0.42 0.5 {{st LCA} det}] \
    [mos mst5 nfet_01v8 0.42 4 {{VSS st5} VBN}] \
    [mos msw5 nfet_01v8 0.42 0.5 {{st5 b} det}]]

set sinks [paired {A B B A} VSS {A sg B LVA} {A VBN B VBN}]
set nmos_high [list \
    [mos mb nfet_01v8 1.55 8 $sinks] \
    [mos mb5 nfet_01v8 1.55 8 [stack 4 VSS b VBN]] \
    [mos mb61 nfet_01v8 1.55 8 [stack 4 VSS s61 VBN]]]

# pmos: m1, m2 and m4 in one row, one pair of fingers per letter, mirrored about m4 at the centre
set half {A B B A B A A B A B B A B A A B}
set pattern [concat $half C [lreverse $half]]
set mirror [paired $pattern VDD {A IIN B x C d4} {A LGB B LGB C LGB}]
set pmos_low [list [mos m12 pfet_01v8_lvt 20 2 $mirror]]

set pmos_mid [list \
    [mos ms42 pfet_01v8_lvt 10 1 [alternating 5 d4 nr LCB]] \
    [mos ms62 pfet_01v8_lvt 10 1 [alternating 5 d6 LCA LCA]] \
    [mos ms1a pfet_01v8_lvt 20 2 [alternating 8 IIN LGA LVB]] \
    [mos ms2a pfet_01v8_lvt 20 2 [alternating 8 x y2 LVA]] \
    [mos ms2b pfet_01v8_lvt 20 2 [alternating 8 x y2 LVA]] \
    [mos ms1b pfet_01v8_lvt 20 2 [alternating 8 IIN LGA LVB]] \
    [mos m3 pfet_01v8_lvt 20 1 [alternating 40 x IOUT LCB]]]

# m5 and m6 split in halves, in the order a b b a; the enable pull-ups are standard vt
set pmos_top [list \
    [mos m5a pfet_01v8_lvt 16 8 [alternating 2 VDD b b]] \
    [mos m6a pfet_01v8_lvt 18.5 8 [alternating 2 VDD d6 b]] \
    [mos m6b pfet_01v8_lvt 18.5 8 [alternating 2 VDD d6 b]] \
    [mos m5b pfet_01v8_lvt 16 8 [alternating 2 VDD b b]] \
    [mos mpull pfet_01v8_lvt 1 8 [alternating 1 VDD det b]] \
    [mos ms41 pfet_01v8_lvt 20 2 [alternating 1 d4 s41 s41]] \
    [mos ms61 pfet_01v8_lvt 20 2 [alternating 1 d6 s61 s61]] \
    [mos moff_gate pfet_01v8 0.42 0.5 [alternating 1 VDD LGB EN]] \
    [mos moff_cascode pfet_01v8 0.42 0.5 [alternating 1 VDD LCB EN]] \
    [mos moff_diode pfet_01v8 0.42 0.5 [alternating 1 VDD b EN]]]

# nmos rows, routing channel, pmos rows
set y 0.0
foreach specs [list $nmos_low $nmos_high] {
    set y [expr {[draw_row [place_row $specs $y VSS]] + $gap}]
}

set nets {VDD VSS IIN IOUT VBN LGA LGB LVA LVB LCA LCB EN x y2 sg d4 s41 nr b d6 s61 det st st5}
set channel [expr {$y + 0.5}]
set y [expr {$channel + [llength $nets] * 1.0 + 2.0}]
# the m1, m2 and m4 row draws about 0.47 ma at code 31, so its wire to the channel takes four cuts
foreach specs [list $pmos_low $pmos_mid $pmos_top] cuts {4 1 1} {
    set row [place_row $specs $y VDD]
    set end [draw_row $row $cuts]

    # one well over the row and the gap below it
    set row_right [dict get [lindex $row end] edge]
    rect nwell [expr {$left - 1.0}] [expr {$y - $gap + 1.0}] [expr {$row_right + 1.0}] [expr {$end + 1.0}]
    set y [expr {$end + $gap}]
}

# verticals down or up to the channel track of their net, narrowest span placed first
set by_span {}
foreach v $verticals {
    lappend by_span [list [expr {[lindex $v 2] - [lindex $v 1]}] {*}$v]
}
foreach v [lsort -real -index 0 $by_span] {
    lassign $v span net x0 x1 y0 gate cuts
    set half [wire_half $cuts]
    set x [slot $x0 $x1 $half]
    set track_y [expr {$channel + 0.5 + [lsearch -exact $nets $net] * 1.0}]
    if {$gate} { via1 $x $y0 }
    via2 $x $y0 $cuts
    rect metal3 [expr {$x - $half}] $y0 [expr {$x + $half}] $track_y
    via2 $x $track_y $cuts
    lappend reach($net) [expr {$x - $half}] [expr {$x + $half}]
}

# channel tracks, port labels at the left edge
# the VDD track carries the whole cell's supply current, so it is widened to 1 um into the space
# below the channel
set ports {VDD VSS IIN IOUT VBN LGA LGB LVA LVB LCA LCB EN}
foreach net $nets {
    set track_y [expr {$channel + 0.5 + [lsearch -exact $nets $net] * 1.0}]
    set xs [lsort -real $reach($net)]
    set track_left [expr {$net in $ports ? 0.0 : [lindex $xs 0]}]
    set track_low [expr {$track_y - ($net eq "VDD" ? 0.75 : 0.25)}]
    rect metal2 $track_left $track_low [lindex $xs end] [expr {$track_y + 0.25}]
    around metal2 [expr {$track_left + 0.25}] $track_y 0.25 0.25
    label $net c metal2
    if {$net in $ports} {
        port make [expr {[lsearch -exact $ports $net] + 1}]
    }
}

gds write lvmirror.gds
quit -noprompt
