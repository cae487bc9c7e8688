# run by make layout from build/layout; writes dac.gds there
load dac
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

# one device cell per parameter set, placed by its origin; the diffusion and gate contact
# extents are read back from the cell, in um about that origin
proc device {model args} {
    global devices geometry
    set key [list $model {*}$args]
    if {![info exists devices($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::$model scratch {*}$args
        set cell [instance list celldef scratch]
        delete
        load $cell
        box values -100000 -100000 100000 100000
        select area [expr {[string match *pfet* $model] ? "pdiff" : "ndiff"}]
        lassign [select bbox] x0 y0 x1 y1
        select clear
        select area polycont
        lassign [select bbox] - g0 - g1
        select clear
        load dac
        set nf [dict get $args nf]
        set geometry($cell) [dict create x0 [expr {$x0 / 200.0}] x1 [expr {$x1 / 200.0}] \
            y0 [expr {$y0 / 200.0}] y1 [expr {$y1 / 200.0}] g0 [expr {$g0 / 200.0}] g1 [expr {$g1 / 200.0}] \
            pitch [expr {($x1 - $x0 - 58) / 200.0 / $nf}] nf $nf]
        set devices($key) $cell
    }
    return $devices($key)
}
proc geo {cell key} {
    global geometry
    dict get $geometry($cell) $key
}
# x of contact column j, and of the gate of finger j
proc column {cell j} {expr {[geo $cell x0] + 0.145 + $j * [geo $cell pitch]}}
proc gate {cell j} {expr {[column $cell $j] + [geo $cell pitch] / 2}}

proc place {cell x y {orient ""}} {
    box values [u $x] [u $y] [u $x] [u $y]
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [u $x] [u $y]
    } else {
        getcell $cell $orient child 0 0 parent [u $x] [u $y]
    }
}

# finger array
# groups in track order, with their finger counts; the copy feeds the bias mirror
set groups {ref 14 copy 14 base 28 bit0 9 bit1 18 bit2 36 bit3 72 bit4 144}
set columns 5
set rows 67
set pitch 10.3
set finger [device sky130_fd_pr__nfet_01v8 w 0.5 l 9 nf 1 guard 0 botc 0]

# common-centroid assignment: cells below the centre are dealt out in proportion to the
# pair counts, and each cell's point reflection gets the same group
set centre_c [expr {$columns / 2}]
set centre_r [expr {$rows / 2}]
set half [expr {($columns * $rows - 1) / 2}]
foreach {name count} $groups {set dealt($name) 0}
set assign($centre_c,$centre_r) bit0
for {set k 0} {$k < $half} {incr k} {
    set best ""
    foreach {name count} $groups {
        set pairs [expr {$count / 2}]
        set lag [expr {double($pairs) * ($k + 1) / $half - $dealt($name)}]
        if {$best eq "" || $lag > $best_lag + 1e-9} {set best $name; set best_lag $lag}
    }
    incr dealt($best)
    set c [expr {$k % $columns}]
    set r [expr {$k / $columns}]
    set assign($c,$r) $best
    set assign([expr {$columns - 1 - $c}],[expr {$rows - 1 - $r}]) $best
}

# row origins: rows 0 and rows+1 are dummies. odd rows face up and share their gate
# contacts with the flipped even row above, and a vss line with the one below; both
# spacings put the diffusions on one 1.05 um pitch, so the point reflection is exact in y
set top_row [expr {$rows + 1}]
set lines {}
set y 0.0
for {set k 0} {$k <= $top_row} {incr k} {
    set row_y($k) $y
    set flipped($k) [expr {$k % 2 == 0 && $k < $top_row}]
    if {$flipped($k)} {
        lappend lines [expr {$y + 0.68}]
        set pad_line($k) [lindex $lines end]
        set y [expr {$y + 1.36}]
    } else {
        set pad_line($k) [lindex $lines end]
        if {$k == $rows} {
            lappend lines [expr {$y + 0.775}]
            set y [expr {$y + 1.435}]
        } else {
            set y [expr {$y + 0.74}]
        }
    }
}
set bottom -0.715
set top [expr {$row_y($top_row) + 0.715}]
set left [expr {-0.5 * $pitch}]
set right [expr {($columns + 1.5) * $pitch}]

# taps in the gaps between columns, joined by the vss lines
for {set c 0} {$c <= $columns + 2} {incr c} {
    set x [expr {($c - 0.5) * $pitch}]
    at $x [expr {($bottom + $top) / 2}] 0.17 [expr {$top - $bottom}]
    sky130::subconn_draw
    if {$c == 0 || $c == $columns + 2} {
        sky130::mcon_draw
        continue
    }
    foreach line $lines {
        at $x $line 0.17 0.17
        sky130::mcon_draw
    }
}
foreach line $lines {
    rect metal1 [expr {$left - 0.115}] [expr {$line - 0.115}] [expr {$right + 0.115}] [expr {$line + 0.115}]
}

# fingers; every finger has its source on the left and its drain on the right
set tracks {ref -3.6 copy -2.8 base -2.0 bit0 -1.2 bit1 -0.4 bit2 0.4 bit3 1.2 bit4 2.0 rgate 2.8}
for {set k 0} {$k <= $top_row} {incr k} {
    set y0 $row_y($k)
    set sign [expr {$flipped($k) ? -1 : 1}]
    set diff_y [expr {$y0 - 0.155 * $sign}]
    set gate_y [expr {$y0 + 0.37 * $sign}]
    for {set c 0} {$c <= $columns + 1} {incr c} {
        set x [expr {$c * $pitch}]
        place $finger $x $y0 [expr {$flipped($k) ? "v" : ""}]
        set dummy [expr {$k == 0 || $k == $top_row || $c == 0 || $c == $columns + 1}]

        # source, and a dummy's drain, down to the vss line
        rect metal1 [expr {$x - 4.76}] $diff_y [expr {$x - 4.53}] $pad_line($k)
        if {$dummy} {
            rect metal1 [expr {$x + 4.53}] $diff_y [expr {$x + 4.76}] $pad_line($k)
            rect metal1 [expr {$x - 4.76}] [expr {$diff_y - 0.25}] [expr {$x - 4.3}] [expr {$gate_y + 0.115 * $sign}]
            continue
        }

        # drain to its group's track
        set group $assign([expr {$c - 1}],[expr {$k - 1}])
        set track [expr {$x + [dict get $tracks $group]}]
        via1 [expr {$x + 4.645}] $diff_y
        rect metal2 [expr {$track - 0.19}] [expr {$diff_y - 0.19}] [expr {$x + 4.775}] [expr {$diff_y + 0.19}]
        via2 $track $diff_y
    }
}

# dummy rows' gates tied along the edges
rect metal1 [expr {$left - 0.115}] $bottom [expr {$right + 0.115}] -0.255
rect metal1 [expr {$left - 0.115}] [expr {$row_y($top_row) + 0.255}] [expr {$right + 0.115}] $top

# rgate lines of the active rows, each dropped onto the rgate track
set rgate_x [expr {($centre_c + 1) * $pitch + [dict get $tracks rgate]}]
for {set k 1} {$k <= $rows} {incr k 2} {
    set gate_y [expr {$row_y($k) + 0.37}]
    rect metal1 [expr {$pitch - 4.48}] [expr {$gate_y - 0.115}] [expr {$columns * $pitch + 4.48}] [expr {$gate_y + 0.115}]
    via1 $rgate_x $gate_y
    via2 $rgate_x $gate_y
}
rect metal3 [expr {$rgate_x - 0.19}] [expr {$row_y(1) + 0.2}] [expr {$rgate_x + 0.19}] [expr {$row_y($rows) + 0.54}]

# group buses below the array, one track per group in every active column
set bus_y [dict create]
set index 0
foreach {name count} $groups {
    set yb [expr {$bottom - 0.6 - 0.7 * $index}]
    dict set bus_y $name $yb
    rect metal2 [expr {-$pitch / 2}] [expr {$yb - 0.19}] [expr {($columns + 1.5) * $pitch}] [expr {$yb + 0.19}]
    for {set c 1} {$c <= $columns} {incr c} {
        set track [expr {$c * $pitch + [dict get $tracks $name]}]
        via2 $track $yb
        rect metal3 [expr {$track - 0.19}] [expr {$yb - 0.165}] [expr {$track + 0.19}] [expr {$row_y($rows) + 0.2}]
    }
    incr index
}

# legs: each switch sits over its cascode in one slot of the array's pitch, and ref and
# bit0 share the first slot; the source riser continues the group's own track
set legs {ref 0 -1 bit0 0 1 base 1 0 bit1 2 0 bit2 3 0 bit3 4 0 bit4 5 0}
set switch_top [expr {[dict get $bus_y bit4] - 0.19 - 0.45}]
set switch_low 0
set reach 0
set vcas_left 1e9
foreach {name slot half} $legs {
    set count [dict get $groups $name]
    set nf [expr {max(1, round($count / 9.0))}]
    set switch($name) [device sky130_fd_pr__nfet_01v8 w [format %.4f [expr {$count / 9.0 / $nf}]] \
        l 0.15 nf $nf guard 0]
    set cascode($name) [device sky130_fd_pr__nfet_01v8 w [format %.4f [expr {$count * 2 / 9.0 / $nf}]] \
        l 0.5 nf $nf guard 0 topc 0]
    set switch_y($name) [expr {$switch_top - [geo $switch($name) y1]}]
    set switch_low [expr {min($switch_low, $switch_y($name) + [geo $switch($name) g0] - 0.03)}]
    set reach [expr {max($reach, [geo $cascode($name) y1] - ([geo $cascode($name) g0] + [geo $cascode($name) g1]) / 2)}]
}
set vcas_y [expr {$switch_low - 0.45 - $reach}]
set out_y [expr {$vcas_y - 0.65}]
for {set bit 0} {$bit < 5} {incr bit} {set on_y($bit) [expr {$out_y - 0.7 * ($bit + 1)}]}
set vdd_y [expr {$on_y(4) - 0.7}]
set vcas_x 62.0
set pgate_x 64.5

foreach {name slot half} $legs {
    set xs [expr {$slot * $pitch + $half * $pitch / 4}]
    if {$half == 0} {
        set riser [expr {$xs + [dict get $tracks $name]}]
        set span [list [expr {$xs - $pitch / 2 + 0.3}] [expr {$xs + $pitch / 2 - 0.3}]]
    } else {
        set riser $xs
        set span [expr {$half < 0 ? [list [expr {$xs - $pitch / 4 + 0.3}] [expr {$xs + $pitch / 4 - 0.2}]] \
            : [list [expr {$xs - $pitch / 4 + 0.2}] [expr {$xs + $pitch / 4 - 0.3}]]}]
    }
    set sw $switch($name)
    set cc $cascode($name)
    set nf [geo $sw nf]
    set sy $switch_y($name)
    set cy [expr {$vcas_y - ([geo $cc g0] + [geo $cc g1]) / 2}]
    place $sw $xs $sy
    place $cc $xs $cy

    # switch: source bar up to the group's bus, drain bar down to the cascode
    set upper [expr {$sy + [geo $sw y1] - 0.13}]
    set lower [expr {$sy + [geo $sw y0] + 0.13}]
    for {set j 0} {$j <= $nf} {incr j} {
        via1 [expr {$xs + [column $sw $j]}] [expr {$j % 2 ? $upper : $lower}]
    }
    rect metal2 {*}[lindex $span 0] [expr {$upper - 0.19}] [lindex $span 1] [expr {$upper + 0.19}]
    rect metal2 [expr {$xs + [column $sw 0] - 0.13}] [expr {$lower - 0.19}] \
        [expr {$xs + [column $sw [expr {$nf - ($nf % 2)}]] + 0.13}] [expr {$lower + 0.19}]
    via2 $riser $upper
    via2 $riser [dict get $bus_y $name]
    rect metal3 [expr {$riser - 0.19}] $upper [expr {$riser + 0.19}] [dict get $bus_y $name]

    # switch gate: contacts alternate below and above the fingers, joined on the left
    set gx [expr {$xs + [column $sw 0] - 0.5}]
    set gate_low [expr {$sy + [geo $sw g0] + 0.085}]
    set gate_high [expr {$sy + [geo $sw g1] - 0.085}]
    set last [expr {$xs + [gate $sw [expr {$nf - 1}]] + 0.145}]
    rect metal1 [expr {$gx - 0.115}] [expr {$gate_low - 0.115}] $last [expr {$gate_low + 0.115}]
    rect metal1 [expr {$gx - 0.115}] [expr {$gate_high - 0.115}] $last [expr {$gate_high + 0.115}]
    rect metal1 [expr {$gx - 0.115}] $gate_low [expr {$gx + 0.115}] $gate_high
    via1 $gx $gate_low
    via2 $gx $gate_low
    set gate_riser($name) [list $gx $gate_low]

    # cascode: source bar from the switch drain, drain bar down to the output
    set jx [expr {$xs + [column $sw 0]}]
    set upper [expr {$cy + [geo $cc y1] - 0.13}]
    set low_bar [expr {$cy + [geo $cc y0] + 0.13}]
    rect metal2 [expr {$jx - 0.13}] $upper [expr {$jx + 0.13}] $lower
    set first [expr {$xs + [column $cc 1]}]
    set final [expr {$xs + [column $cc [expr {$nf - 1 + ($nf % 2)}]]}]
    for {set j 0} {$j <= $nf} {incr j} {
        via1 [expr {$xs + [column $cc $j]}] [expr {$j % 2 ? $upper : $low_bar}]
    }
    rect metal2 [expr {min($jx, $first) - 0.13}] [expr {$upper - 0.19}] [expr {max($jx, $final) + 0.13}] [expr {$upper + 0.19}]
    set dx [expr {$xs + [column $cc 0]}]
    rect metal2 [expr {$dx - 0.13}] [expr {$low_bar - 0.19}] \
        [expr {$xs + [column $cc [expr {$nf - ($nf % 2)}]] + 0.13}] [expr {$low_bar + 0.19}]
    rect metal2 [expr {$dx - 0.13}] $low_bar [expr {$dx + 0.13}] [expr {$out_y - 0.19}]
    set drop($name) $dx
    set vcas_left [expr {min($vcas_left, $xs + [gate $cc 0] - 0.4)}]
}

# vcas line, and the output lines; ref's output is IREF, the rest join at IIN
rect metal1 $vcas_left [expr {$vcas_y - 0.115}] [expr {$vcas_x + 0.2}] [expr {$vcas_y + 0.115}]
rect metal2 [expr {$drop(ref) - 0.5}] [expr {$out_y - 0.19}] [expr {$drop(ref) + 0.13}] [expr {$out_y + 0.19}]
rect metal2 [expr {$drop(bit0) - 0.13}] [expr {$out_y - 0.19}] [expr {$drop(bit4) + 0.13}] [expr {$out_y + 0.19}]

# pmos row in one n-well: the bias mirror on the right, the code inverters on the left
set ring_left -4.4
set ring_right 66.6
set mirror [device sky130_fd_pr__pfet_01v8_lvt w 4 l 3 nf 14 guard 0 topc 0]
set pmos [device sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 guard 0 topc 0]
set nmos [device sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 botc 0]
set vbn_diode [device sky130_fd_pr__nfet_01v8 w 3.1 l 4 nf 1 guard 0 botc 0]
set vcas_diode [device sky130_fd_pr__nfet_01v8 w 0.42 l 7.5 nf 1 guard 0 botc 0]
set ptop [expr {$vdd_y - 0.5}]
set mx [expr {$ring_right - 0.5 - [geo $mirror x1]}]
set my [expr {$ptop - [geo $mirror y1]}]
set py [expr {$ptop - [geo $pmos y1]}]
set ring_low [expr {min($my + [geo $mirror g0], $py + [geo $pmos g0]) - 0.5}]
set ntop [expr {$ring_low - 0.8}]
set ny [expr {$ntop - [geo $nmos y1]}]
set vss_y [expr {$ntop - 3.1 - 0.6}]

box values [u $ring_left] [u $ring_low] [u $ring_right] [u $vdd_y]
sky130::nwell_draw
at [expr {($ring_left + $ring_right) / 2}] $vdd_y [expr {$ring_right - $ring_left - 0.6}] 0.17
sky130::mcon_draw
at [expr {($left + $ring_right) / 2}] $vss_y [expr {$ring_right - $left}] 0.17
sky130::subconn_draw
sky130::mcon_draw

# bias mirror, sources up to vdd; this drain order puts the pgate and vbn centroids
# 2.2 um apart
place $mirror $mx $my
set drains {vcas pgate vbn pgate vbn vbn pgate vcas}
set bar_y [dict create vcas [expr {$ptop - 0.35}] vbn [expr {$ptop - 1.0}] pgate [expr {$ptop - 1.65}]]
for {set j 0} {$j <= 14} {incr j} {
    set x [expr {$mx + [column $mirror $j]}]
    if {$j % 2} {
        rect metal1 [expr {$x - 0.115}] [expr {$ptop - 0.1}] [expr {$x + 0.115}] $vdd_y
    } else {
        via1 $x [dict get $bar_y [lindex $drains [expr {$j / 2}]]]
    }
}
set mirror_left [expr {$mx + [column $mirror 0] - 0.13}]
set mirror_right [expr {$mx + [column $mirror 14] + 0.13}]
dict for {net y} $bar_y {
    rect metal2 $mirror_left [expr {$y - 0.19}] $mirror_right [expr {$y + 0.19}]
}
set gate_y [expr {$my + ([geo $mirror g0] + [geo $mirror g1]) / 2}]
rect metal1 [expr {$mx + [gate $mirror 0] - 1.48}] [expr {$gate_y - 0.115}] \
    [expr {$mx + [gate $mirror 13] + 1.48}] [expr {$gate_y + 0.115}]
set x [expr {$mx + [gate $mirror 1]}]
rect metal2 [expr {$x - 0.13}] $gate_y [expr {$x + 0.13}] [dict get $bar_y pgate]
via1 $x $gate_y

# diodes under the mirror, gate strapped to the drain on the left
foreach {cell x net riser} [list $vbn_diode 40.0 vbn 40.0 $vcas_diode 58.0 vcas $vcas_x] {
    set y [expr {$ntop - [geo $cell y1]}]
    place $cell $x $y
    set d [expr {$x + [column $cell 0]}]
    set s [expr {$x + [column $cell 1]}]
    set g [expr {$y + [geo $cell g0] + 0.085}]
    rect metal1 [expr {$d - 0.115}] [expr {$g - 0.115}] [expr {$riser + 0.2}] [expr {$g + 0.115}]
    rect metal1 [expr {$d - 0.115}] [expr {$y + [geo $cell y0]}] [expr {$d + 0.115}] $g
    rect metal1 [expr {$s - 0.115}] $vss_y [expr {$s + 0.115}] [expr {$y + [geo $cell y1]}]
    via1 $riser $g
    via2 $riser $g
    via2 $riser [dict get $bar_y $net]
    rect metal3 [expr {$riser - 0.19}] $g [expr {$riser + 0.19}] [dict get $bar_y $net]
}

# vcas up to the cascode gates, pgate down from the copy bus
via2 $vcas_x [dict get $bar_y vcas]
rect metal3 [expr {$vcas_x - 0.19}] [dict get $bar_y vcas] [expr {$vcas_x + 0.19}] $vcas_y
via1 $vcas_x $vcas_y
via2 $vcas_x $vcas_y
via2 $pgate_x [dict get $bar_y pgate]
via2 $pgate_x [dict get $bus_y copy]
rect metal3 [expr {$pgate_x - 0.19}] [dict get $bar_y pgate] [expr {$pgate_x + 0.19}] [dict get $bus_y copy]

# inverters: drive then code for each bit, then enable; gates face across the well edge
set top_via [expr {$py + [geo $pmos y0] + 0.13}]
set bottom_via [expr {$ny + ([geo $nmos y0] + [geo $nmos y1]) / 2}]
set pgate_bar [expr {$py + [geo $pmos g0] + 0.085}]
set ngate_bar [expr {$ny + [geo $nmos g1] - 0.085}]
set enable_x [expr {-2.6 + 3.6 * 5}]
set inverters [list $enable_x]
for {set bit 0} {$bit < 5} {incr bit} {
    lappend inverters [expr {-2.6 + 3.6 * $bit}] [expr {-1.1 + 3.6 * $bit}]
}
foreach x $inverters {
    place $pmos $x $py
    place $nmos $x $ny
    set pd [expr {$x + [column $pmos 0]}]
    rect metal1 [expr {$x - 0.115}] $ngate_bar [expr {$x + 0.115}] $pgate_bar
    rect metal1 [expr {$x + [column $pmos 1] - 0.115}] [expr {$ptop - 0.1}] [expr {$x + [column $pmos 1] + 0.115}] $vdd_y
    rect metal1 [expr {$x + [column $nmos 1] - 0.115}] $vss_y [expr {$x + [column $nmos 1] + 0.115}] [expr {$ntop - 0.3}]
    via1 $pd $top_via
    via1 [expr {$x + [column $nmos 0]}] $bottom_via
    rect metal2 [expr {$pd - 0.13}] $bottom_via [expr {$pd + 0.13}] $top_via
}

for {set bit 0} {$bit < 5} {incr bit} {
    set xd [expr {-2.6 + 3.6 * $bit}]
    set xc [expr {$xd + 1.5}]
    # code_b across to the drive gate, on up to the switch
    rect metal1 $xd [expr {$ring_low - 0.13}] [expr {$xd + 0.48}] [expr {$ring_low + 0.13}]
    via1 [expr {$xd + 0.3}] $ring_low
    rect metal2 [expr {$xd + 0.17}] [expr {$ring_low - 0.19}] [expr {$xc + [column $pmos 0] + 0.13}] [expr {$ring_low + 0.19}]
    set out [expr {$xd + [column $pmos 0]}]
    via2 $out $top_via
    via2 $out $on_y($bit)
    rect metal3 [expr {$out - 0.19}] $top_via [expr {$out + 0.19}] $on_y($bit)
    lassign $gate_riser(bit$bit) gx gy
    via2 $gx $on_y($bit)
    rect metal3 [expr {$gx - 0.19}] $on_y($bit) [expr {$gx + 0.19}] $gy
    rect metal2 [expr {min($gx, $out) - 0.19}] [expr {$on_y($bit) - 0.19}] [expr {max($gx, $out) + 0.19}] [expr {$on_y($bit) + 0.19}]
    set code_x($bit) $xc
}

# switches that are always on take vdd
foreach name {ref base} {
    lassign $gate_riser($name) gx gy
    via1 $gx $vdd_y
    via2 $gx $vdd_y
    rect metal3 [expr {$gx - 0.19}] $vdd_y [expr {$gx + 0.19}] $gy
}

# power-down: pgate pull-up in the well, its gate on the enable inverter's gate bar
set pull_up [device sky130_fd_pr__pfet_01v8 w 0.42 l 0.5 nf 1 guard 0 topc 0]
set iref_sink [device sky130_fd_pr__nfet_01v8 w 2 l 0.5 nf 2 guard 0 botc 0]
set vbn_sink [device sky130_fd_pr__nfet_01v8 w 0.42 l 0.5 nf 1 guard 0 botc 0]

set ux 17.6
set uy [expr {$pgate_bar - 0.085 - [geo $pull_up g0]}]
place $pull_up $ux $uy
rect metal1 [expr {$enable_x - 0.115}] [expr {$pgate_bar - 0.115}] [expr {$ux + 0.115}] [expr {$pgate_bar + 0.115}]
set source [expr {$ux + [column $pull_up 0]}]
rect metal1 [expr {$source - 0.115}] [expr {$uy + [geo $pull_up y1] - 0.1}] [expr {$source + 0.115}] $vdd_y
set drain [expr {$ux + [column $pull_up 1]}]
set drain_y [expr {$uy + ([geo $pull_up y0] + [geo $pull_up y1]) / 2}]
via1 $drain $drain_y
rect metal2 [expr {$drain - 0.13}] [expr {[dict get $bar_y pgate] - 0.19}] [expr {$drain + 0.13}] [expr {$drain_y + 0.13}]
rect metal2 [expr {$drain - 0.13}] [expr {[dict get $bar_y pgate] - 0.19}] $mirror_left [expr {[dict get $bar_y pgate] + 0.19}]

# iref and vbn sinks in the nmos strip, gates on one enable_b line
set enable_b_y [expr {$ntop - [geo $vbn_sink y1] + [geo $vbn_sink g0] + 0.085}]
set ix 31.0
set iy [expr {$ntop - [geo $iref_sink y1]}]
set vx 36.0
set vy [expr {$ntop - [geo $vbn_sink y1]}]
place $iref_sink $ix $iy
place $vbn_sink $vx $vy
foreach {x y cell columns} [list $ix $iy $iref_sink {0 2} $vx $vy $vbn_sink {0}] {
    foreach j $columns {
        set s [expr {$x + [column $cell $j]}]
        rect metal1 [expr {$s - 0.115}] $vss_y [expr {$s + 0.115}] [expr {$y + [geo $cell y1]}]
    }
}
rect metal1 [expr {$ix + [gate $iref_sink 0] - 0.145}] [expr {$enable_b_y - 0.115}] \
    [expr {$ix + [gate $iref_sink 1] + 0.145}] [expr {$enable_b_y + 0.115}]
via1 $ix $enable_b_y
via1 $vx $enable_b_y
set enable_out [expr {$enable_x + [column $pmos 0]}]
rect metal2 [expr {$enable_out - 0.13}] [expr {$enable_b_y - 0.19}] [expr {$vx + 0.35}] [expr {$enable_b_y + 0.19}]

# vbn sink's drain across to the vbn diode's drain
set vbn_drain [expr {$vx + [column $vbn_sink 1]}]
set vbn_y [expr {$vy + ([geo $vbn_sink y0] + [geo $vbn_sink y1]) / 2}]
rect metal1 [expr {$vbn_drain - 0.115}] [expr {$vbn_y - 0.115}] [expr {40.0 + [column $vbn_diode 0] + 0.115}] [expr {$vbn_y + 0.115}]

# iref sink's drain under the vss line to the left edge, then up to the reference's output
set iref_drain [expr {$ix + [column $iref_sink 1]}]
set iref_y [expr {$iy + ([geo $iref_sink y0] + [geo $iref_sink y1]) / 2}]
set low_y [expr {$vss_y - 0.6}]
set iref_x -4.7
via1 $iref_drain $iref_y
rect metal2 [expr {$iref_drain - 0.13}] [expr {$low_y - 0.19}] [expr {$iref_drain + 0.13}] [expr {$iref_y + 0.13}]
rect metal2 [expr {$iref_x - 0.19}] [expr {$low_y - 0.19}] [expr {$iref_drain + 0.13}] [expr {$low_y + 0.19}]
via2 $iref_x $low_y
rect metal3 [expr {$iref_x - 0.19}] $low_y [expr {$iref_x + 0.19}] $out_y
via2 $iref_x $out_y
rect metal2 [expr {$iref_x - 0.19}] [expr {$out_y - 0.19}] [expr {$drop(ref) - 0.5}] [expr {$out_y + 0.19}]

# vss spine down the left side
at $left [expr {($vss_y + $bottom) / 2}] 0.17 [expr {$bottom - $vss_y}]
sky130::subconn_draw
sky130::mcon_draw

# the spine and the array's left tap column return the whole array's current, about 0.24 mA at
# code 31, so their metal1 is widened outward to 0.5 um
rect metal1 [expr {$left - 0.385}] [expr {$vss_y - 0.115}] [expr {$left + 0.115}] [expr {$top + 0.06}]

# ports, in the schematic's order
proc pin {name layer x y} {
    at $x $y 0.2 0.2
    label $name c $layer
    port make
}
pin VDD metal1 [expr {$ring_left + 1.0}] $vdd_y
pin VSS metal1 $left $vss_y
pin IREF metal2 [expr {$drop(ref) - 0.3}] $out_y
pin RGATE metal3 $rgate_x [expr {$row_y(1) + 0.37}]
pin VBN metal2 [expr {$mirror_right - 0.3}] [dict get $bar_y vbn]
pin IIN metal2 [expr {$drop(bit4)}] $out_y
for {set bit 0} {$bit < 5} {incr bit} {
    pin CODE$bit metal1 $code_x($bit) [expr {$ring_low - 0.2}]
}
pin EN metal1 $enable_x [expr {$ring_low - 0.2}]

select top cell
gds write dac.gds
quit -noprompt
