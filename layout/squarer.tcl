# run by make layout from build/layout; writes squarer.gds there
load squarer
snap internal
drc off

proc u {x} {expr {round($x * 200)}}
proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}
proc at {x y w h} {
    box values [u [expr {$x - $w / 2.0}]] [u [expr {$y - $h / 2.0}]] \
        [u [expr {$x + $w / 2.0}]] [u [expr {$y + $h / 2.0}]]
}
proc via1 {x y} {at $x $y 0.26 0.26; sky130::via1_draw}
proc via2 {x y} {at $x $y 0.28 0.28; sky130::via2_draw}
proc via3 {x y} {at $x $y 0.32 0.32; sky130::via3_draw}

proc place {cell x y {orient ""}} {
    box values [u $x] [u $y] [u $x] [u $y]
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [u $x] [u $y]
    } else {
        getcell $cell $orient child 0 0 parent [u $x] [u $y]
    }
}

# generated cells, one per parameter set
proc generate {model args} {
    global generated
    set key [list $model {*}$args]
    if {![info exists generated($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::$model scratch {*}$args
        set generated($key) [instance list celldef scratch]
        delete
    }
    return $generated($key)
}

# layer extent of a generated cell, in um
proc extent {cell layer} {
    load $cell
    box values -1000000 -1000000 1000000 1000000
    select clear
    select area $layer
    set found [select bbox]
    select clear
    load squarer
    return [lmap v $found {expr {$v / 200.0}}]
}

# clearance between nets; a clash stops the build, or moves a passive's stub
array set spacing {metal1 0.139 metal3 0.299 metal4 0.299}
set shapes {}
proc clash {layer net x0 y0 x1 y1} {
    global shapes spacing
    set gap $spacing($layer)
    foreach shape $shapes {
        lassign $shape other_layer other_net a0 b0 a1 b1
        if {$other_layer ne $layer || $other_net eq $net} { continue }
        if {$a0 < $x1 + $gap && $a1 > $x0 - $gap && $b0 < $y1 + $gap && $b1 > $y0 - $gap} { return 1 }
    }
    return 0
}
proc shape {layer net x0 y0 x1 y1} {
    global shapes
    set box [list [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
    if {[clash $layer $net {*}$box]} { error "$net on $layer at $box is too close to another net" }
    lappend shapes [list $layer $net {*}$box]
}

# channel tracks, bottom up; in sits between bias and vdd, away from the clock nets
set order {VSS master slave wanted late CLK hold gate_mid n3 clock clock_b master_b master_fb
    enabled clear clear_mid clear_b ok_b ok_mid EN OK run_b run_mid run n2 n1 foot1 foot_replica
    bias in VDD}
set supplies {VDD VSS}
set y 0.0
set previous ""
foreach net $order {
    if {$previous ne ""} {
        set y [expr {$y + ($net in $supplies || $previous in $supplies ? 0.7 : 0.6)}]
    }
    set track_y($net) $y
    set track_half($net) [expr {$net in $supplies ? 0.3 : 0.14}]
    set reach($net) {}
    set previous $net
}
set p_base [expr {$track_y(VDD) + 1.1}]
set n_base -1.2

# columns to tracks in metal1, gates in metal3
proc to_track {net x y} {
    global track_y reach
    set yt $track_y($net)
    rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $yt
    via1 $x $yt
    shape metal1 $net [expr {$x - 0.115}] $y [expr {$x + 0.115}] $yt
    shape metal1 $net [expr {$x - 0.18}] [expr {$yt - 0.13}] [expr {$x + 0.18}] [expr {$yt + 0.13}]
    lappend reach($net) $x
}
proc gate_to_track {net x y} {
    global track_y reach
    set yt $track_y($net)
    via1 $x $y
    via2 $x $y
    rect metal3 [expr {$x - 0.19}] $y [expr {$x + 0.19}] $yt
    via2 $x $yt
    shape metal3 $net [expr {$x - 0.19}] [expr {$y - 0.17}] [expr {$x + 0.19}] [expr {$yt + 0.17}]
    lappend reach($net) $x
}

# metal4 stub to a track, jogged to a free x
proc stub {net x y x_from x_to y_jog} {
    global track_y reach
    set yt $track_y($net)
    set step [expr {$x_to > $x_from ? 0.05 : -0.05}]
    set count [expr {int(abs($x_to - $x_from) / 0.05) + 1}]
    for {set k 0} {$k < $count} {incr k} {
        set xs [expr {round(($x_from + $k * $step) * 200) / 200.0}]
        if {[clash metal3 $net [expr {$xs - 0.25}] [expr {$yt - 0.25}] [expr {$xs + 0.25}] [expr {$yt + 0.25}]]} { continue }
        if {[clash metal4 $net [expr {$xs - 0.2}] $y_jog [expr {$xs + 0.2}] $yt]} { continue }
        if {[clash metal4 $net [expr {min($x, $xs) - 0.2}] [expr {$y_jog - 0.2}] [expr {max($x, $xs) + 0.2}] [expr {$y_jog + 0.2}]]} { continue }
        rect metal4 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $y_jog
        rect metal4 [expr {min($x, $xs) - 0.2}] [expr {$y_jog - 0.2}] [expr {max($x, $xs) + 0.2}] [expr {$y_jog + 0.2}]
        rect metal4 [expr {$xs - 0.2}] $y_jog [expr {$xs + 0.2}] $yt
        via2 $xs $yt
        via3 $xs $yt
        at $xs $yt 0.5 0.5
        paint metal3
        shape metal4 $net [expr {$x - 0.2}] $y [expr {$x + 0.2}] $y_jog
        shape metal4 $net [expr {min($x, $xs) - 0.2}] [expr {$y_jog - 0.2}] [expr {max($x, $xs) + 0.2}] [expr {$y_jog + 0.2}]
        shape metal4 $net [expr {$xs - 0.2}] $y_jog [expr {$xs + 0.2}] $yt
        shape metal3 $net [expr {$xs - 0.25}] [expr {$yt - 0.25}] [expr {$xs + 0.25}] [expr {$yt + 0.25}]
        lappend reach($net) $xs
        return $xs
    }
    error "no free x for $net between $x_from and $x_to"
}

# single-finger transistor; its gate contact faces away from the channel, so the source and
# drain columns reach it in metal1
proc mos {band x model w l left gate right} {
    global p_base n_base band_edge
    set upper [expr {$band eq "upper"}]
    set cell [generate sky130_fd_pr__$model w $w l $l nf 1 guard 0 topc $upper botc [expr {!$upper}]]
    lassign [extent $cell [expr {[string match pfet* $model] ? "pdiff" : "ndiff"}]] dx0 dy0 dx1 dy1
    lassign [extent $cell polycont] - g0 - g1
    set ox [expr {$x - $dx0}]
    set oy [expr {$upper ? $p_base - $dy0 : $n_base - $dy1}]
    place $cell $ox $oy
    set edge [expr {$upper ? $p_base : $n_base}]
    to_track $left [expr {$ox + $dx0 + 0.145}] $edge
    to_track $right [expr {$ox + $dx1 - 0.145}] $edge
    set pad [expr {$oy + ($g0 + $g1) / 2 + ($upper ? 0.12 : -0.12)}]
    gate_to_track $gate [expr {$ox + ($dx0 + $dx1) / 2}] $pad
    set band_edge [expr {$upper ? max($band_edge, $pad + 0.2) : min($band_edge, $pad - 0.2)}]
    return [expr {$ox + $dx1}]
}

# row of transistors
proc row {band x devices} {
    foreach device $devices {
        set x [expr {[mos $band $x {*}[lrange $device 1 end]] + 1.0}]
    }
    return [expr {$x - 1.0}]
}

# snake resistor, legs of equal length, both ends on one side. magic extracts a snake of n legs
# of length leg as n (leg + 0.13) - 4.29 um long, so the legs are sized to give the schematic's
# length. a leg off the 10 nm grid extracts up to 3.5 um longer, so legs are rounded to it
proc snake {band x length legs} {
    global p_base n_base
    set leg [expr {round((($length + 4.29) / $legs - 0.13) * 100) / 100.0}]
    set cell [generate sky130_fd_pr__res_high_po_0p35 l $leg nx $legs snake 1 guard 0]
    lassign [extent $cell xpolycontact] cx0 cy0 cx1 cy1
    lassign [extent $cell xhrpoly] bx0 by0 bx1 by1
    set ox [expr {$x - $bx0}]
    if {$band eq "upper"} {
        set oy [expr {$p_base - $by0}]
        place $cell $ox $oy
        set heads [list [expr {$oy + $cy0}] [expr {$oy + $cy1}]]
    } else {
        # flipped, so the heads face the channel
        set oy [expr {$n_base - 1.2 + $by0}]
        place $cell $ox $oy v
        set heads [list [expr {$oy - $cy1}] [expr {$oy - $cy0}]]
    }
    lassign $heads h0 h1
    set ends [list [expr {$ox + $cx0 + 0.175}] [expr {$ox + $cx1 - 0.175}]]
    foreach xe $ends {
        box values [u [expr {$xe - 0.095}]] [u [expr {$h0 + 0.09}]] [u [expr {$xe + 0.095}]] [u [expr {$h1 - 0.09}]]
        paint mcon
        rect metal1 [expr {$xe - 0.125}] [expr {$h0 + 0.03}] [expr {$xe + 0.125}] [expr {$h1 - 0.03}]
    }
    return [list {*}$ends $h0 $h1 [expr {$ox + $bx1}] [expr {$oy + ($band eq "upper" ? $by1 : -$by1)}]]
}

# mim capacitor by its plate's top left corner
proc mim {x top w l} {
    set cell [generate sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    lassign [extent $cell metal3] px0 py0 px1 py1
    set ox [expr {$x - $px0}]
    set oy [expr {$top - $py1}]
    place $cell $ox $oy
    set shift [list $ox $oy $ox $oy]
    set result {}
    foreach layer {mimcapcontact via3 metal3} {
        lappend result [lmap v [extent $cell $layer] d $shift {expr {$v + $d}}]
    }
    return $result
}

# supply rails with taps, linked to their tracks at both ends
proc vdd_rail {x0 x1 top} {
    global track_y p_base
    set y [expr {$top + 0.45}]
    at [expr {($x0 + $x1) / 2}] $y [expr {$x1 - $x0}] 0.17
    paint nsc
    box grow e 0.08um; box grow w 0.08um; paint li
    box grow e 0.04um; box grow w 0.04um; paint nsd
    at [expr {($x0 + $x1) / 2}] $y [expr {$x1 - $x0}] 0.17
    sky130::mcon_draw
    rect metal1 [expr {$x0 - 0.7}] [expr {$y - 0.25}] [expr {$x1 + 0.7}] [expr {$y + 0.25}]
    rect nwell [expr {$x0 - 0.9}] [expr {$p_base - 0.6}] [expr {$x1 + 0.9}] [expr {$y + 0.6}]
    foreach x [list [expr {$x0 - 0.45}] [expr {$x1 + 0.45}]] {
        rect metal1 [expr {$x - 0.25}] $track_y(VDD) [expr {$x + 0.25}] $y
        at $x $track_y(VDD) 0.26 0.6
        sky130::via1_draw
        shape metal1 VDD [expr {$x - 0.25}] $track_y(VDD) [expr {$x + 0.25}] $y
    }
    return $y
}
proc vss_rail {x0 x1 bottom} {
    global track_y
    set y [expr {$bottom - 0.45}]
    at [expr {($x0 + $x1) / 2}] $y [expr {$x1 - $x0}] 0.17
    sky130::subconn_draw
    sky130::mcon_draw
    rect metal1 [expr {$x0 - 0.7}] [expr {$y - 0.25}] [expr {$x1 + 0.7}] [expr {$y + 0.25}]
    foreach x [list [expr {$x0 - 0.45}] [expr {$x1 + 0.45}]] {
        rect metal1 [expr {$x - 0.25}] $y [expr {$x + 0.25}] $track_y(VSS)
        at $x $track_y(VSS) 0.26 0.6
        sky130::via1_draw
        shape metal1 VSS [expr {$x - 0.25}] $y [expr {$x + 0.25}] $track_y(VSS)
    }
    return $y
}

# name, model, w, l, left column, gate, right column
set p_logic {
    {xok_p1 pfet_01v8 0.42 0.15 VDD EN ok_b}
    {xok_p2 pfet_01v8 0.42 0.15 VDD OK ok_b}
    {xoki_p pfet_01v8 0.84 0.15 VDD ok_b wanted}
    {xck_p pfet_01v8 0.84 0.15 VDD n3 clock_b}
    {xckb_p pfet_01v8 0.84 0.15 VDD clock_b clock}
    {xma_tp pfet_01v8 0.84 0.15 wanted clock master}
    {xmk_tp pfet_01v8 0.84 0.15 master clock_b master_fb}
    {xmb_p pfet_01v8 0.84 0.15 VDD master master_b}
    {xmf_p pfet_01v8 0.42 0.5 VDD master_b master_fb}
    {xsl_tp pfet_01v8 0.84 0.15 master_b clock_b slave}
    {xsk_tp pfet_01v8 0.84 0.15 slave clock hold}
    {xreset_slave pfet_01v8 0.84 0.15 VDD clear_b slave}
    {xq_p pfet_01v8 0.84 0.15 VDD slave enabled}
    {xh_p pfet_01v8 0.84 0.15 VDD enabled hold}
    {xclear_p1 pfet_01v8 1.68 0.15 VDD late clear_mid}
    {xclear_p2 pfet_01v8 1.68 0.15 clear_mid wanted clear}
    {xclearb_p pfet_01v8 0.84 0.15 VDD clear clear_b}
    {xrun_p1 pfet_01v8 1.68 0.15 VDD EN run_mid}
    {xrun_p2 pfet_01v8 1.68 0.15 run_mid enabled run_b}
    {xrun_ip pfet_01v8 0.84 0.15 VDD run_b run}
}
set n_logic {
    {xok_n2 nfet_01v8 0.42 0.18 VSS OK ok_mid}
    {xok_n1 nfet_01v8 0.42 0.18 ok_mid EN ok_b}
    {xoki_n nfet_01v8 0.42 0.18 VSS ok_b wanted}
    {xck_n nfet_01v8 0.42 0.18 VSS n3 clock_b}
    {xckb_n nfet_01v8 0.42 0.18 VSS clock_b clock}
    {xma_tn nfet_01v8 0.42 0.18 wanted clock_b master}
    {xmk_tn nfet_01v8 0.42 0.18 master clock master_fb}
    {xreset_master nfet_01v8 0.42 0.18 VSS clear master}
    {xmb_n nfet_01v8 0.42 0.18 VSS master master_b}
    {xmf_n nfet_01v8 0.42 0.5 VSS master_b master_fb}
    {xsl_tn nfet_01v8 0.42 0.18 master_b clock slave}
    {xsk_tn nfet_01v8 0.42 0.18 slave clock_b hold}
    {xq_n nfet_01v8 0.42 0.18 VSS slave enabled}
    {xh_n nfet_01v8 0.42 0.18 VSS enabled hold}
    {xclear_n1 nfet_01v8 0.42 0.18 VSS late clear}
    {xclear_n2 nfet_01v8 0.42 0.18 VSS wanted clear}
    {xclearb_n nfet_01v8 0.42 0.18 VSS clear clear_b}
    {xrun_n1 nfet_01v8 0.42 0.18 VSS EN run_b}
    {xrun_n2 nfet_01v8 0.42 0.18 VSS enabled run_b}
    {xrun_in nfet_01v8 0.42 0.18 VSS run_b run}
    {xdelay_cap nfet_01v8 10 10 VSS late VSS}
}

# replica beside the first stage, same orientation
set p_input {
    {xoff_bias pfet_01v8 0.42 0.5 VDD run bias}
    {xmpr pfet_01v8_lvt 1.68 4 VDD bias bias}
    {xmp1 pfet_01v8_lvt 1.68 4 VDD in n1}
    {xoff_n1 pfet_01v8 0.42 0.5 VDD run n1}
}
set n_input {
    {xmnr nfet_01v8_lvt 0.84 4 foot_replica bias bias}
    {xmn1 nfet_01v8_lvt 0.84 4 foot1 in n1}
    {xfoot_replica nfet_01v8 2.4 0.18 VSS run foot_replica}
    {xfoot1 nfet_01v8 2.4 0.18 VSS run foot1}
}

# the output gate's 4 um fingers are drawn as single devices, since the generator alternates
# the gate contacts of short fingers
set p_chain {
    {xmp2 pfet_01v8_lvt 0.84 1 VDD n1 n2}
    {xmp3 pfet_01v8 2 0.15 VDD n2 n3}
    {xgate_ph_a pfet_01v8 4 0.15 VDD hold gate_mid}
    {xgate_ph_b pfet_01v8 4 0.15 VDD hold gate_mid}
    {xgate_pc_a pfet_01v8 4 0.15 gate_mid n3 CLK}
    {xgate_pc_b pfet_01v8 4 0.15 gate_mid n3 CLK}
}
set n_chain {
    {xmn2 nfet_01v8_lvt 0.42 1 VSS n1 n2}
    {xmn3 nfet_01v8 1.2 0.18 VSS n2 n3}
    {xgate_nc nfet_01v8 2.4 0.18 VSS n3 CLK}
    {xgate_nh nfet_01v8 2.4 0.18 VSS hold CLK}
}

# each segment has transistors on one side of the channel only, so their wires never cross

# logic pmos over the delay resistor
set band_edge $p_base
set x0 2.0
set x1 [row upper $x0 $p_logic]
set vdd_logic [vdd_rail $x0 $x1 $band_edge]
lassign [snake lower $x0 400 40] delay_left delay_right delay_low delay_high delay_end
set segment_end [expr {max($x1, $delay_end) + 2.5}]

# bias resistors over the logic and input nmos
set x $segment_end
set ends {}
foreach name {xr1 xr2 xr3 xr4} {
    lassign [snake upper $x 250 22] left right h0 h1 right_edge
    lappend ends $left $right
    set x [expr {$right_edge + 1.0}]
}
set resistors_end [expr {$x - 1.0}]
set head [expr {($h0 + $h1) / 2}]
to_track bias [lindex $ends 0] $head
foreach {from to} [lrange $ends 1 end-1] net {r1 r2 r3} {
    rect metal1 [expr {$from - 0.125}] [expr {$head - 0.2}] [expr {$to + 0.125}] [expr {$head + 0.2}]
    at [expr {($from + $to) / 2}] $head 0.2 0.2
    label $net c metal1
}
to_track in [lindex $ends end] $head

# logic nmos, latch capacitors and input nmos
set band_edge $n_base
set x [row lower $segment_end $n_logic]
set top [expr {$n_base - 1.2}]
set caps {}
foreach net {master slave} {
    lassign [mim [expr {$x + 1.5}] $top 3 3] contact strip plate
    lappend caps $net $contact $strip $plate
    set x [expr {[lindex $plate 2] + 0.5}]
}
set x [row lower [expr {$x + 1.0}] $n_input]
set vss_logic [vss_rail $segment_end $x $band_edge]
set segment_end [expr {max($x, $resistors_end) + 2.5}]

# input and chain pmos over the coupling capacitor
set band_edge $p_base
set x0 $segment_end
set x1 [row upper $x0 [concat $p_input $p_chain]]
set vdd_chain [vdd_rail $x0 $x1 $band_edge]
lassign [mim [expr {$x0 + 2.0}] [expr {$n_base - 0.8}] 14 14] coupling_contact coupling_strip coupling_plate
set segment_end [expr {max($x1, [lindex $coupling_plate 2]) + 2.5}]

# chain nmos
set band_edge $n_base
set x [row lower $segment_end $n_chain]
set vss_chain [vss_rail $segment_end $x $band_edge]
set right_edge [expr {$x + 2.0}]

# passive stubs below the channel, in metal4
set jog [expr {$n_base - 0.5}]
foreach {net xe} [list wanted $delay_left late $delay_right] {
    set y [expr {$delay_high - 0.4}]
    via1 $xe $y
    via2 $xe $y
    via3 $xe $y
    at $xe $y 0.5 0.5
    paint metal3
    stub $net $xe $y $xe [expr {$net eq "wanted" ? $xe + 8.0 : $xe - 8.0}] $jog
}
foreach {net contact strip plate} $caps {
    lassign $contact cx0 cy0 cx1 cy1
    lassign $strip sx0 sy0 sx1 sy1
    set top_x [expr {($cx0 + $cx1) / 2}]
    stub $net $top_x [expr {($cy0 + $cy1) / 2}] $top_x [expr {$top_x - 2.0}] [expr {$top + 0.4}]
    set strip_x [expr {($sx0 + $sx1) / 2}]
    stub VSS $strip_x $sy1 $strip_x [expr {$strip_x + 2.0}] [expr {$top + 0.4}]
}
lassign $coupling_contact cx0 cy0 cx1 cy1
lassign $coupling_strip sx0 sy0 sx1 sy1
set strip_x [expr {($sx0 + $sx1) / 2}]
shape metal4 XI $cx0 $cy0 $cx1 $cy1
stub in $strip_x $sy1 $strip_x [expr {$cx0 + 0.5}] [expr {[lindex $coupling_plate 3] + 0.6}]

# tracks; supplies span the cell, EN and OK reach the left edge, CLK the right
foreach net $order {
    set xs [lsort -real $reach($net)]
    set left [expr {[lindex $xs 0] - 0.2}]
    set right [expr {[lindex $xs end] + 0.2}]
    if {$net in {VDD VSS EN OK}} { set left 0.0 }
    if {$net in {VDD VSS CLK}} { set right $right_edge }
    rect metal2 $left [expr {$track_y($net) - $track_half($net)}] $right [expr {$track_y($net) + $track_half($net)}]
}

# ports, in the schematic's order
proc pin {name layer x y} {
    at $x $y 0.2 0.2
    label $name c $layer
    port make
}
pin VDD metal1 [expr {$x0 + 1.0}] $vdd_chain
pin VSS metal1 [expr {$segment_end + 1.0}] $vss_chain
at [expr {($cx0 + $cx1) / 2}] [expr {($cy0 + $cy1) / 2}] 1.0 1.0
paint metal4
pin XI metal4 [expr {($cx0 + $cx1) / 2}] [expr {($cy0 + $cy1) / 2}]
pin CLK metal2 [expr {$right_edge - 0.2}] $track_y(CLK)
pin EN metal2 0.2 $track_y(EN)
pin OK metal2 0.2 $track_y(OK)

select top cell
gds write squarer.gds
quit -noprompt
