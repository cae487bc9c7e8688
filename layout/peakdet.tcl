# run in the output folder: magic -dnull -noconsole -rcfile sky130A.magicrc peakdet.tcl

load peakdet
units internal
drc off

set top_cell peakdet
set strap_pitch 1.2
source [file join [file dirname [info script]] rows.tcl]

# nmos on the substrate: the hold stack amid the four replica stacks, all alike; the chain,
# the power-down sinks and the enable inverter's nmos above them
set sinks [list \
    [mos replica_a nfet_01v8 0.42 4 [stack 6 REF VSS VBN] VSS] \
    [mos replica_b nfet_01v8 0.42 4 [stack 6 REF VSS VBN] VSS] \
    [mos hold nfet_01v8 0.42 4 [stack 6 PEAK VSS VBN] VSS] \
    [mos replica_c nfet_01v8 0.42 4 [stack 6 REF VSS VBN] VSS] \
    [mos replica_d nfet_01v8 0.42 4 [stack 6 REF VSS VBN] VSS]]

set nmos [list \
    [mos chain nfet_01v8 3.1 4 [stack 7 pbias VSS VBN] VSS] \
    [mos off_top nfet_01v8 0.42 0.5 [alternating 1 VSS top enable_b] VSS] \
    [mos off_peak nfet_01v8 0.42 0.5 [alternating 1 VSS PEAK enable_b] VSS] \
    [mos off_ref nfet_01v8 0.42 0.5 [alternating 1 VSS REF enable_b] VSS] \
    [mos enable_n nfet_01v8 0.42 0.15 [alternating 1 VSS enable_b EN] VSS]]

# isolated nmos, each on a p-well of its own source: the bias copies, then the replica
# units (R) and the followers (F) in the order R F R R F R
set isolated [list \
    [mos copies nfet_01v8 4 0.5 [alternating 4 level bias bias] level] \
    [mos unit_a nfet_01v8 3.2 0.5 [alternating 1 REF VDD top] REF] \
    [mos follower_a nfet_01v8 4 0.5 [alternating 1 PEAK VDD gate] PEAK] \
    [mos unit_b nfet_01v8 3.2 0.5 [alternating 1 REF VDD top] REF] \
    [mos unit_c nfet_01v8 3.2 0.5 [alternating 1 REF VDD top] REF] \
    [mos follower_b nfet_01v8 4 0.5 [alternating 1 PEAK VDD gate] PEAK] \
    [mos unit_d nfet_01v8 3.2 0.5 [alternating 1 REF VDD top] REF]]

# pmos: the chain's diode (A) and its copy (B) as A B B A, then the power-down devices
set pmos [list \
    [mos mirror pfet_01v8_lvt 8 16 [list {pbias VDD top VDD pbias} {pbias pbias pbias pbias}] VDD] \
    [mos off_pbias pfet_01v8 0.42 0.5 [alternating 1 VDD pbias EN] VDD] \
    [mos enable_p pfet_01v8 0.84 0.15 [alternating 1 VDD enable_b EN] VDD]]

set left 4.0
set gap 2.0
set row [place_row $sinks $left 0.0 $gap]
set y [expr {[lindex [draw_row $row VSS] 0] + 0.25 + $gap}]
set row [place_row $nmos $left $y $gap]
set y [expr {[lindex [draw_row $row VSS] 0] + 0.25 + $gap}]

set nets {VDD VSS XI VBN PEAK REF EN pbias top bias level enable_b}
set channel [expr {$y + 0.5}]
set y [expr {$channel + [llength $nets] * 1.0 + 2.0}]

# isolated row: one deep n-well, and an n-well strip between neighbours of different p-wells
set row [place_row $isolated [expr {$left + 3.0}] $y 3.0]
lassign [draw_row $row VDD] iso_supply iso_top
set well_left [expr {[dict get [lindex $row 0] x0] - 1.9}]
set well_right [expr {[dict get [lindex $row end] x1] + 1.9}]
set well_bottom [expr {$y - 1.9}]
set well_top [expr {$iso_top + 1.9}]
box values [u $well_left] [u $well_bottom] [u $well_right] [u $well_top]
sky130::deep_nwell_draw
for {set k 1} {$k < [llength $row]} {incr k} {
    set before [lindex $row [expr {$k - 1}]]
    set after [lindex $row $k]
    if {[dict get $before ring] eq [dict get $after ring]} { continue }
    set strip_left [expr {[dict get $before x1] + 0.085 + 0.6}]
    set strip_right [expr {[dict get $after x0] - 0.085 - 0.6}]
    rect nwell $strip_left [expr {$well_bottom - 0.4}] $strip_right [expr {$well_top + 0.4}]
}

# the deep n-well's tap ring to VDD along its left side
at $well_left [expr {($well_bottom + $well_top) / 2.0}] 0.17 [expr {$well_top - $well_bottom - 0.6}]
sky130::mcon_draw
rect metal1 [expr {$well_left - 0.115}] [expr {$well_top - 1.0}] [expr {$well_left + 0.115}] $iso_supply
via1 $well_left $iso_supply
rect metal2 [expr {$well_left - 0.16}] [expr {$iso_supply - 0.25}] [dict get [lindex $row 0] x0] [expr {$iso_supply + 0.25}]

# the gate net is short and only lightly loaded, because its capacitance divides the swing
# against the input capacitor: it stays out of the channel, on a track of its own over the row
set track(gate) [expr {$iso_supply + 1.0}]

# pmos row beside it, 4.5 um clear of the deep n-well, in one n-well
set pmos_left [expr {$well_right + 0.4 + 4.5 + 1.5}]
set row [place_row $pmos $pmos_left $y $gap]
lassign [draw_row $row VDD] pmos_supply -
set row_right [dict get [lindex $row end] edge]
rect nwell [expr {$pmos_left - 1.0}] [expr {$y - 1.0}] [expr {$row_right + 1.0}] [expr {$pmos_supply + 1.0}]
set y [expr {max($well_top + 0.4, $pmos_supply + 1.0) + $gap}]

# above the rows: the input capacitor and the coupling resistor first, next to the followers,
# to keep the gate net short, then the hold, REF and bias capacitors and the other resistors.
# each top plate drops in metal4 to a via 2 um under its own bottom plate, and the resistors
# are snakes of an even count of segments, so both heads sit at the bottom; their segment
# lengths give the schematic's length in the extracted netlist, bends included
set plates [expr {$y + 3.0}]
set x [expr {$left + 1.0}]
set ring_spans {}
proc capacitor {name w top bottom} {
    global x plates
    box values [u $x] [u $plates] [u $x] [u $plates]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w wmax $w lmax $w
    lassign [extent $name metal3] mx0 my0 mx1 my1
    lassign [extent $name mimcap] cx0 - cx1 -
    lassign [extent $name mimcapcontact] - ty0 - -
    vertical $top [expr {$cx0 + 0.5}] [expr {$cx1 - 0.5}] [list $ty0 [expr {$my0 - 2.0}]] top
    vertical $bottom [expr {$mx0 + 0.5}] [expr {$mx1 - 0.5}] [expr {$my0 + 0.3}] plate
    set x [expr {$mx1 + 3.0}]
}
proc resistor {name dev segments length one other} {
    global x plates ring_spans
    box values [u $x] [u $plates] [u $x] [u $plates]
    magic::gencell sky130::sky130_fd_pr__res_high_po_$dev $name l $length nx $segments snake 1 viagb 100
    lassign [instance list abutment $name] bx0 - bx1 -
    lassign [extent $name xpolycontact] hx0 hy0 hx1 hy1
    set head [dict get {1p41 1.41 0p35 0.35} $dev]
    set head_y [expr {($hy0 + $hy1) / 2.0}]
    foreach net [list $one $other] head_x [list [expr {$hx0 + $head / 2.0}] [expr {$hx1 - $head / 2.0}]] {
        at $head_x $head_y 0.17 0.17
        sky130::mcon_draw
        vertical $net [expr {$head_x - 0.4}] [expr {$head_x + 0.4}] $head_y head
    }
    lappend ring_spans [list [expr {$bx0 / 200.0}] [expr {$bx1 / 200.0}]]
    set x [expr {$bx1 / 200.0 + 3.0}]
}

capacitor input_cap 13 gate XI
resistor coupling_res 0p35 14 35.89 bias gate
capacitor hold_cap 38 PEAK VSS
capacitor ref_cap 22 REF VSS
capacitor bias_cap 22 bias VSS
resistor bias_res 1p41 10 39.04 top bias
resistor level_res 0p35 10 33 level VSS

# each resistor's ring to VSS from its bottom side
foreach span $ring_spans {
    lassign $span ring_x0 ring_x1
    rect metal1 $ring_x0 [expr {$plates - 0.13}] $ring_x1 [expr {$plates + 0.13}]
    vertical VSS $ring_x0 $ring_x1 $plates bar
}

# verticals down or up to the channel track of their net, narrowest span placed first
set by_span {}
foreach v $verticals {
    lappend by_span [list [expr {[lindex $v 2] - [lindex $v 1]}] {*}$v]
}
foreach v [lsort -real -index 0 $by_span] {
    lassign $v span net x0 x1 y0 kind
    set x [slot $x0 $x1]
    if {[info exists track($net)]} {
        set track_y $track($net)
    } else {
        set track_y [expr {$channel + 0.5 + [lsearch -exact $nets $net] * 1.0}]
    }
    switch $kind {
        bar { via1_flat $x $y0; via2 $x $y0 }
        head { via1 $x $y0; via2 $x $y0 }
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

set xs [lsort -real $reach(gate)]
rect metal2 [expr {[lindex $xs 0] - 0.25}] [expr {$track(gate) - 0.25}] [expr {[lindex $xs end] + 0.25}] [expr {$track(gate) + 0.25}]

# channel tracks, port labels at the left edge
set ports {VDD VSS XI VBN PEAK REF EN}
foreach net $nets {
    set track_y [expr {$channel + 0.5 + [lsearch -exact $nets $net] * 1.0}]
    if {![info exists reach($net)]} { continue }
    set xs [lsort -real $reach($net)]
    set track_left [expr {$net in $ports ? 0.0 : [lindex $xs 0] - 0.25}]
    rect metal2 $track_left [expr {$track_y - 0.25}] [expr {[lindex $xs end] + 0.25}] [expr {$track_y + 0.25}]
    around metal2 [expr {$track_left + 0.25}] $track_y 0.25 0.25
    label $net c metal2
    if {$net in $ports} {
        port make [expr {[lsearch -exact $ports $net] + 1}]
    }
}

gds write peakdet.gds
quit -noprompt
