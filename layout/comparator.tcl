# run in the output folder: magic -dnull -noconsole -rcfile sky130A.magicrc comparator.tcl

load comparator
units internal
drc off

set top_cell comparator
set strap_pitch 2.0
source [file join [file dirname [info script]] rows.tcl]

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
