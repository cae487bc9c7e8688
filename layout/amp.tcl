# run by make layout from build/layout; writes amp.gds there
load amp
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
proc via1 {x y {w 0.26} {h 0.26}} {at $x $y $w $h; sky130::via1_draw}

# one device cell, with the extents of some of its layers in um about its origin
proc device {model layers args} {
    box values 0 0 0 0
    magic::gencell sky130::$model scratch {*}$args
    set cell [instance list celldef scratch]
    delete
    load $cell
    set extents [dict create]
    foreach layer $layers {
        box values -1000000 -1000000 1000000 1000000
        select area $layer
        lassign [select bbox] x0 y0 x1 y1
        select clear
        dict set extents $layer [list [expr {$x0 / 200.0}] [expr {$y0 / 200.0}] \
            [expr {$x1 / 200.0}] [expr {$y1 / 200.0}]]
    }
    load amp
    return [list $cell $extents]
}

proc place {cell x y {orient ""}} {
    box values [u $x] [u $y] [u $x] [u $y]
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [u $x] [u $y]
    } else {
        getcell $cell $orient child 0 0 parent [u $x] [u $y]
    }
}

# pierce transistor: gates brought out below, drains above, ring metal on the left only
set nf 12
lassign [device sky130_fd_pr__nfet_01v8 {ndiff polycont psubdiffcont} \
    w 5 l 0.5 nf $nf topc 0 botc 1 guard 1 viagl 100] fet fet_extent
lassign [dict get $fet_extent ndiff] diff_left - diff_right diff_top
lassign [dict get $fet_extent polycont] - gate_bottom - gate_top
lassign [dict get $fet_extent psubdiffcont] ring_left - ring_right ring_top
set pitch [expr {($diff_right - $diff_left - 0.29) / $nf}]
proc column {j} {
    global diff_left pitch
    expr {$diff_left + 0.145 + $j * $pitch}
}
place $fet 0 0

# feedback resistor: ten 50 um segments turned into rows, joined in series at alternate
# ends; metal on both long sides of its ring
set segments 10
lassign [device sky130_fd_pr__res_high_po_0p35 {xpolycontact ppolyres psubdiffcont} \
    l 50 nx $segments guard 1 viagl 100 viagr 100] res res_extent
lassign [dict get $res_extent xpolycontact] head_x0 - head_x1 head_end
set body_end [lindex [dict get $res_extent ppolyres] 3]
lassign [dict get $res_extent psubdiffcont] - - - res_ring_end
set row_pitch [expr {($head_x1 - $head_x0 - 0.35) / ($segments - 1)}]

# first row level with the gate bar (XI), last row level with the drain bar (XO)
set gate_y [expr {($gate_bottom + $gate_top) / 2}]
set rows_y [expr {$gate_y + ($segments - 1) * $row_pitch / 2}]
set rows_x [expr {$ring_right + 0.9 + $res_ring_end}]
place $res $rows_x $rows_y 90
for {set k 0} {$k < $segments} {incr k} {set row_y($k) [expr {$gate_y + $k * $row_pitch}]}
set drain_y $row_y([expr {$segments - 1}])
set head_inner [expr {$body_end + 0.025}]
set head_outer [expr {$head_end - 0.025}]

for {set k 0} {$k < $segments - 1} {incr k} {
    if {$k % 2 == 0} {
        set x0 [expr {$rows_x + $head_inner}]
        set x1 [expr {$rows_x + $head_outer}]
    } else {
        set x0 [expr {$rows_x - $head_outer}]
        set x1 [expr {$rows_x - $head_inner}]
    }
    rect metal1 $x0 [expr {$row_y($k) - 0.125}] $x1 [expr {$row_y([expr {$k + 1}]) + 0.125}]
}

# XI: gate bar straight across the ring's bare side into the first row
set xi_end [expr {$rows_x - $head_inner}]
rect metal1 [expr {[column 0] + 0.17}] [expr {$gate_bottom - 0.03}] $xi_end [expr {$gate_top + 0.03}]

# XO: drain columns up over the ring to a bar that runs into the last row
for {set j 1} {$j < $nf} {incr j 2} {
    rect metal1 [expr {[column $j] - 0.115}] [expr {$diff_top - 0.1}] [expr {[column $j] + 0.115}] $drain_y
}
rect metal1 [expr {[column 1] - 0.115}] [expr {$drain_y - 0.2}] $xi_end [expr {$drain_y + 0.2}]

# VSS: source strap in metal2 to a spine over the ring's metal side, and a rail along the
# bottom that meets the resistor ring's lower side
set spine_left [expr {$ring_left - 1.1}]
set spine_right [expr {$ring_left + 0.2}]
set rail_bottom [expr {$row_y(0) - 1.28}]
set rail_top [expr {$row_y(0) - 0.68}]
rect metal1 $spine_left $rail_bottom $spine_right [expr {$ring_top - 0.11}]
rect metal1 $spine_left $rail_bottom [expr {$rows_x + $res_ring_end}] $rail_top
set source_y 0.0
for {set j 0} {$j <= $nf} {incr j 2} {
    via1 [column $j] $source_y
}
set spine_x [expr {($spine_left + $spine_right) / 2}]
via1 $spine_x $source_y 0.58 0.9
rect metal2 [expr {$spine_x - 0.34}] [expr {$source_y - 0.25}] [expr {[column $nf] + 0.13}] [expr {$source_y + 0.25}]

# ports, in the schematic's order
proc pin {name layer x y} {
    at $x $y 0.2 0.2
    label $name c $layer
    port make
}
set gap_x [expr {$ring_right + 0.5}]
pin XI metal1 $gap_x $gate_y
pin XO metal1 $gap_x $drain_y
pin VSS metal1 $spine_x [expr {($rail_bottom + $rail_top) / 2}]

select top cell
gds write amp.gds
quit -noprompt
