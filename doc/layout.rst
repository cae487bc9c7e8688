Layout
======

The mirror, the DAC, the amplifier, the peak detector, the comparator and the squarer are
drawn from the kit's Magic device generators by short Tcl scripts, and ``make layout`` writes
their GDS into build/layout.

Mirror
------

The mirror (lvmirror) is drawn by layout/lvmirror.tcl from the PDK's Magic device generators,
and ``make layout`` writes build/layout/lvmirror.gds. The cell is 162.8 by 137.5 um (22,370
um2). Two NMOS rows sit at the bottom. The lower one holds the cascode gate bypass, the two poly
resistors, the Ib/16 stack of Ms41, the IIN/16 copies, the start-up detector copy and the
start-up devices, and the upper one holds the Ib sinks and the Ib/16 stacks in the M5 and M6
branches. Above them a routing channel holds one metal2 track for each of the 24 nets, and three
PMOS rows share one N-well: M1, M2 and M4; Ms42, Ms62, the two halves each of Ms1 and Ms2, and
M3; the halves of M5 and M6, the start-up pull-up, Ms41, Ms61 and the three enable pull-ups.
Every device keeps the generator's guard ring (N-tap in the well, P-tap elsewhere), tied to a
supply strap along its row. Source and drain columns rise in metal1 to metal2 straps above each
device, the gates of a device are joined by a metal1 bar below it, and each strap or bar reaches
its net's channel track by a straight metal3 wire. The wires of the nets that carry the mirror's
current are wider and land through more via2 cuts (Straps below). The ports are labelled on
metal2 at the left end of the channel, and the loop-break pairs stay two ports each.

.. image:: layout_lvmirror.png
   :width: 60%

The picture is drawn from the built GDS by layout/png.py (``make png``).

The bias generator runs at one sixteenth of the mirror's scale, so several of its devices are a
single finger or a few. The matched groups are placed as follows (A, B and C name the devices
in the order listed).

=================== ===============================================================================
Devices             Arrangement
=================== ===============================================================================
M1, M2, M4          one row of 68 fingers of 20/2 um: 33 pairs around a shared drain, M4's one pair
                    at the centre with A B B A B A A B A B B A B A A B on its left and the mirror
                    image on its right, a dummy at each end
Ms1, Ms2            four instances of eight fingers of 20/2 um in the order A B B A
Ms42, Ms62          five fingers of 10/1 um each, beside Ms1 and Ms2 in the row of M3
xmb1, xmb2          one row of 1.55/8 um fingers: dummy, A A B B B B A A, dummy
Ib/16 sinks         four 1.55/8 um fingers in series on one diffusion, whose inner columns are
                    left unwired; xmb5 and xmb61, which set the M5 and M6 currents, side by side
                    next to the Ib sinks
M5, M6              each split into two halves of two fingers, in the order A B B A
IIN/16 copies       one row of 2/2 um fingers: dummy, then two fingers each of xmr5, xmr and xmr6,
                    then a dummy
=================== ===============================================================================

The dummies have gate, source and drain on their row's supply and drop out of LVS. The three
enable pull-ups are standard-vt pfet_01v8 devices of 0.42/0.5 um at the right end of the top
PMOS row, in the mirror's N-well. Each has its source on VDD, its gate on EN and its drain on
the gate line (LGB), the cascode gate (LCB) or M5's diode (b). EN is the twelfth port, labelled
on its channel track like the others.

Straps
~~~~~~

The straps and via stacks are sized for the design currents at code 31, with the DAC at its
220 uA full scale and Ib at 10 uA. M1 and M2 each carry Ib + IIN, 230 uA over 32 fingers, and
M4, M5 and M6 each carry a sixteenth of it, 14.4 uA. The M1, M2 and M4 row therefore draws
474 uA from VDD and the top PMOS row 29 uA. The middle row draws none, because its sources are
on IIN, x, d4 and d6. A source or drain column carries only the share of its one or two
fingers, while a row's supply strap and its wire to the VDD or VSS track carry the row's sum.
The NMOS rows return 63 uA to VSS, 42 uA of it from the lower row.

The sum was checked on the extracted cell at commit 05d03a8 by a run whose deck is not kept in
the repository. It held the lvmirror bench's circuit at IIN = 220 uA, with the cell on a supply
source of its own and the output at 0.5 V and at VDD - 0.35 V, and was run by ``signoff sim``
at ff_cold with ``--at temp=85`` and at ss_hot. The cell drew 503.8 to 504.7 uA from VDD at ff
and 85 C and 501.7 to 502.5 uA at ss_hot, against 503 uA from the design currents.

The limits are the DC averages at Tj = 90 C of the kit's technology LEF (sky130_fd_sc_hd.tlef in
the sky130hd platform of the flow). Every strap and via stack is at least four times below its
limit. The closest are the via2 stacks of the M1, M2 and M4 row's supply and of IIN and x, at
about a quarter of the rule.

.. list-table::
   :header-rows: 1

   * - Strap or via stack
     - Size
     - Current
     - Load
     - Limit
   * - source and drain columns of M1, M2 and M3
     - metal1 0.23 um wide, mcon along the finger, one via1 at the strap
     - 14.4 uA
     - 0.063 mA/um, 0.014 mA a cut
     - 2.8 mA/um, 0.29 mA a cut
   * - drain straps of M1 (IIN) and M2 (x), source (x) and drain (IOUT) straps of M3
     - metal2 0.5 um wide
     - 230 uA
     - 0.46 mA/um
     - 2.8 mA/um
   * - wires of those straps to the channel
     - metal3 0.9 um wide, two via2 at each end
     - 230 uA
     - 0.26 mA/um, 0.115 mA a cut
     - 6.8 mA/um, 0.48 mA a cut
   * - IIN, x and IOUT channel tracks
     - metal2 0.5 um wide
     - 230 uA
     - 0.46 mA/um
     - 2.8 mA/um
   * - VDD strap of the M1, M2 and M4 row
     - metal2 0.5 um wide
     - 0.25 mA on either side of its wire
     - 0.50 mA/um
     - 2.8 mA/um
   * - the row's wire to the VDD track
     - metal3 1.7 um wide, four via2 at each end
     - 474 uA
     - 0.28 mA/um, 0.12 mA a cut
     - 6.8 mA/um, 0.48 mA a cut
   * - VDD channel track, to the port
     - metal2 1.0 um wide
     - 503 uA
     - 0.50 mA/um
     - 2.8 mA/um
   * - VDD strap and wire of the top PMOS row
     - metal2 and metal3 0.5 um wide, one via2 at each end
     - 29 uA
     - 0.058 mA/um, 0.029 mA a cut
     - 2.8 mA/um, 0.48 mA a cut
   * - VSS straps, wires and channel track of the NMOS rows
     - metal2 and metal3 0.5 um wide, one via2 at each end
     - 63 uA (42 uA in one row)
     - 0.13 mA/um, 0.042 mA a cut
     - 2.8 mA/um, 0.48 mA a cut
   * - straps and wires of the bias branches (d4, d6, nr, b, LCA)
     - metal2 and metal3 0.5 um wide, one via2 at each end
     - 14.4 uA
     - 0.029 mA/um, 0.014 mA a cut
     - 2.8 mA/um, 0.48 mA a cut

The wire of the M1, M2 and M4 row's supply lands on its strap 79.0 um from the cell's left edge,
on a row that runs from 4.0 to 160.9 um, so neither side of the strap carries more than 0.25 mA.
The port and channel track of IIN carry the 220 uA that the DAC sinks, and the rest of the 230
uA feeds Ms1.

The figures below are from ``signoff run signoff/lvmirror.toml`` at commit 05d03a8, whose
lvmirror bench drives IIN from 20 to 220 uA through a high-impedance source and holds the output
at 0.5 V and at VDD - 0.35 V. The run before the straps were sized gave the same four gain
errors to the last printed digit. Its netlist held 277 capacitors and 2987.4 fF of wiring
against 278 and 3000.6 fF now, and of the difference 7.9 fF is on VDD and 4.2 fF on IIN.

================================== ===========================================================
Check                              Result
================================== ===========================================================
DRC (KLayout deck, Magic full)     no violation
LVS                                41 devices and 12 ports match
extracted netlist                  203 devices (every finger, six dummies and two resistors),
                                   278 capacitors
gain error, extracted              0.141% (tt), 0.163% (ss_hot), 0.325% (ss_cold), 0.121%
                                   (ff_cold), against at most 1%
================================== ===========================================================

DAC
---

The DAC cell is drawn by layout/dac.tcl from the kit's Magic device generators, and
``make layout`` writes build/layout/dac.gds from it. The cell is 72.7 um wide and 99.7 um
tall (7246 um²). Its current-source fingers fill a common-centroid array in the upper three
quarters, and the legs, inverters, bias devices and power-down devices sit below it.

.. image:: layout_dac.png
   :width: 60%

The picture is drawn from the built GDS by layout/png.py (``make png``).

Finger array
~~~~~~~~~~~~

Every current source is a copy of one NMOS finger, W = 0.5 um and L = 9 um. The reference,
the copy that feeds the bias mirror, the base leg and the five bits share one array of 5
columns by 67 rows at a column pitch of 10.3 um and a row pitch of 1.05 um. Each group is
dealt out in pairs of cells that are point reflections of each other about the array's
centre, so the centroid of every group falls on that centre and linear gradients cancel in
each group. The pairs are interleaved in proportion to the group sizes along the rows, which
spreads every group over the whole array. Bit 0, the only odd group, takes the centre cell.

.. list-table::
   :header-rows: 1

   * - Group
     - Fingers
     - Drain net
   * - reference
     - 14
     - ref_drain
   * - copy
     - 14
     - pgate
   * - base leg
     - 28
     - base_drain
   * - bit 0 to bit 4
     - 9, 18, 36, 72, 144
     - bit0_drain to bit4_drain

Every finger has its source on the left and its drain on the right. Rows are mirrored in
pairs. The two rows of a pair share their gate contacts, which form the RGATE line, and each
pair shares a VSS line with the next. Both spacings give the same 1.05 um pitch between diffusions, so
the point reflection is exact in both directions. Substrate taps run in the gaps between the
columns. Each drain goes up through a via stack to a metal 3 track of its own group, one track
for each group in each column, and the tracks drop onto metal 2 buses below the array. One
further track joins the RGATE lines.

A ring of dummy fingers of the same W and L, one finger deep, surrounds the array: a column
on each side and a row at the top and bottom, 148 fingers in all. Their gate, drain and source
are tied to VSS, and LVS drops them as shorted devices.

Periphery
~~~~~~~~~

Below the buses each leg has its switch over its cascode, in a slot one array column wide.
The reference and bit 0 share the first slot. The switch sources take their group's
bus through the continuation of a track of that group, the cascode gates share one vcas line,
and the cascode drains join at IIN (IREF for the reference). The bias mirror has 14 lvt PMOS
fingers whose drains run vcas, pgate, VBN, pgate, VBN, VBN, pgate, vcas, which puts the pgate
and VBN centroids 2.2 um apart. It shares one n-well, with its tap ring at VDD, with the ten
code inverters and the enable inverter, and the VBN and vcas diodes sit below it.

Power-down devices
~~~~~~~~~~~~~~~~~~

While EN is low, the pull-up holds pgate at VDD and the two sinks hold IREF and VBN at VSS.
The enable inverter has the code inverters' sizes and is placed after bit 4's pair, and the
other three devices sit in the free space between it and the bias mirror.

.. list-table::
   :header-rows: 1

   * - Device
     - Size (um)
     - Place
   * - enable inverter
     - 0.84/0.15 PMOS, 0.42/0.15 NMOS
     - after bit 4's inverters, in the same rows; EN on its gate link, enable_b on its
       drain strap
   * - pgate pull-up
     - 0.42/0.5 PMOS, standard threshold
     - in the n-well between the enable inverter and the bias mirror, with its gate on the
       enable inverter's gate bar and its drain joined in metal 2 to the mirror's pgate bar
   * - IREF sink
     - two fingers of 2/0.5 NMOS
     - in the NMOS strip under the well, 9 um left of the VBN diode
   * - VBN sink
     - 0.42/0.5 NMOS
     - next to the VBN diode, drain joined to the diode's drain in metal 1

The two sinks have their gates on one enable_b line in metal 2 and their sources on the VSS
tap line. The IREF sink's drain runs in metal 2 below the VSS tap line to the cell's left
edge, and then up a metal 3 track outside the n-well to the reference cascode's output.
IREF carries 7.9 fF of extracted wiring capacitance in all (build/extracted/dac.spice from
``make layout``).

Straps
~~~~~~

The straps and via stacks are sized for the design currents at code 31. Each array finger
carries 0.72 uA (an LSB of 200/31 uA over bit 0's nine fingers), so bit 4 carries 103 uA, the
legs together 220 uA into IIN, and the reference and the copy 10 uA each. The array therefore
returns 240 uA to VSS. The bias mirror draws 23 uA from VDD (10 uA each into pgate and VBN and
3.3 uA into vcas), and the VBN and vcas diodes return 13 uA of it to the VSS tap line. At
commit 05d03a8 the dac bench at 85 C gives a full scale of 219.59 uA at ff (``signoff sim
signoff/dac.toml dac --corner ff_cold --at temp=85``) and 219.49 uA at ss_hot, so the design
currents hold when hot.

The array's current runs from the finger sources along the VSS lines into the tap columns at
both sides, and from the right column along the bottom dummy row's gate tie to the left one.
The left column and the spine below it carry all of it to the VSS port, so their metal1 is
0.5 um wide. The limits are the same DC averages at Tj = 90 C of the sky130hd technology LEF as
the mirror's, and every strap and via stack is at least four times below its limit.

.. list-table::
   :header-rows: 1

   * - Strap or via stack
     - Size
     - Current
     - Load
     - Limit
   * - finger source columns
     - metal1 0.23 um wide, one mcon
     - 0.72 uA
     - 0.003 mA/um, 0.72 uA a cut
     - 2.8 mA/um, 0.36 mA a cut
   * - finger drains to their track
     - one mcon, one via1 and one via2
     - 0.72 uA
     - 0.72 uA a cut
     - 0.29 mA a cut
   * - VSS lines between row pairs
     - metal1 0.23 um wide
     - 7.2 uA (ten fingers)
     - 0.031 mA/um
     - 2.8 mA/um
   * - left tap column and spine
     - metal1 0.5 um wide
     - 240 uA
     - 0.48 mA/um
     - 2.8 mA/um
   * - bottom dummy row's gate tie
     - metal1 0.46 um wide
     - 240 uA at most
     - 0.52 mA/um
     - 2.8 mA/um
   * - group tracks in a column
     - metal3 0.38 um wide, one via2 at the bus
     - 20.8 uA (29 of bit 4's fingers)
     - 0.055 mA/um, 0.021 mA a cut
     - 6.8 mA/um, 0.48 mA a cut
   * - group buses, switch source bars and cascode drain bars
     - metal2 0.38 um wide
     - 103 uA (bit 4)
     - 0.27 mA/um
     - 2.8 mA/um
   * - switch risers
     - metal3 0.38 um wide, one via2 at each end
     - 103 uA
     - 0.27 mA/um, 0.103 mA a cut
     - 6.8 mA/um, 0.48 mA a cut
   * - switch and cascode columns
     - mcon and one via1 each
     - 12.9 uA (two fingers)
     - 0.013 mA a cut
     - 0.29 mA a cut
   * - switch to cascode links and cascode drain drops
     - metal2 0.26 um wide
     - 103 uA
     - 0.40 mA/um
     - 2.8 mA/um
   * - IIN line under the cascodes
     - metal2 0.38 um wide
     - 220 uA
     - 0.58 mA/um
     - 2.8 mA/um
   * - VDD tap line and the bias mirror's source columns
     - metal1 0.23 um wide
     - 23 uA
     - 0.10 mA/um
     - 2.8 mA/um
   * - VSS tap line under the periphery
     - metal1 0.23 um wide
     - 13 uA
     - 0.057 mA/um
     - 2.8 mA/um

The closest to their limits, at about a fifth, are bit 4's switch riser, whose single via2 cuts
carry the leg's whole current, and the IIN line.

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - VDD
     - metal 1
     - n-well tap line above the PMOS row
   * - VSS
     - metal 1
     - spine on the left side, and the tap line along the bottom
   * - IREF
     - metal 2
     - reference cascode's drain, left of IIN
   * - RGATE
     - metal 3
     - gate track in the middle column of the array
   * - VBN
     - metal 2
     - VBN drain bar of the bias mirror
   * - IIN
     - metal 2
     - output line under the cascodes
   * - CODE0 to CODE4
     - metal 1
     - gate links of the code inverters
   * - EN
     - metal 1
     - gate link of the enable inverter

IREF and RGATE are separate ports, joined by a wire at the level above.

The figures below are from ``signoff run signoff/dac.toml`` at commit 05d03a8, whose dac bench
sweeps codes 0 to 31 with EN high and IIN held at VDD - 0.15 V. The run before the spine was
widened gave the same steps and full scales to the last printed digit, with 1372.2 fF of wiring
against 1372.4 fF now.

================================== ===========================================================
Check                              Result
================================== ===========================================================
DRC (KLayout deck, Magic full)     no violation
LVS                                52 devices and 12 ports match
step, extracted                    6.4358 uA (tt), 6.4346 (ss_hot), 6.4345 (ss_cold), 6.4380
                                   (ff_cold), against 6.387 to 6.516 uA
full scale, extracted              219.53 uA (tt), 219.49 (ss_hot), 219.49 (ss_cold), 219.61
                                   (ff_cold), against 217.8 to 222.2 uA
================================== ===========================================================

Extracted netlists
------------------

Magic extracts every finger as a device of its own: the mirror's netlist holds 203 devices
against 41 in its schematic, and the DAC's 597 (335 array fingers, 148 dummies, 72 cascode and
switch fingers and 42 others) against 52. With those netlists every bench of the whole
oscillator ran four to five times longer, and the flag bench at ff_cold no longer finished
within its 20 minute limit, because each Newton iteration evaluates every finger. ``make
layout`` therefore runs ``signoff extract`` on each drawn cell and merges its parallel fingers
(same model, gate, body, length and finger width, drain and source on the same two nets) into
one instance with nf set to their count and the widths and junction areas summed, with
layout/merge_fingers.py. Dummies, whose terminals are all on one net, are left out, and every
wiring capacitor is kept. The models configuration simulates these netlists
(build/extracted/lvmirror_merged.spice and dac_merged.spice, 39 and 52 transistors), which
signoff holds to the schematic and to Magic's capacitance. The mirror and DAC configurations
simulate Magic's netlists as they are. At tt the merged netlists give the same figures to
four digits as the full ones (mirror gain error 0.1434% both, with the DAC's schematic, and
DAC step 6.4358 uA both).

Amplifier
---------

The Pierce amplifier (amp) is drawn by layout/amp.tcl from the kit's Magic device generators,
and ``make layout`` writes build/layout/amp.gds. The cell is 68.4 um wide and 9.7 um tall
(663 um²). The Pierce transistor sits at the left end in its own P-tap guard ring, and the
feedback resistor fills the rest of the cell as a meander of ten rows.

.. image:: layout_amp.png
   :width: 60%

The picture is drawn from the built GDS by layout/png.py (``make png``).

The transistor's gates are joined by a metal 1 bar below the fingers, which runs on to the
right as the XI wire. Its drain columns rise in metal 1 over the top of the guard ring to a bar
that carries XO to the right. XI and XO therefore leave the device on opposite sides and cross
the 0.9 um gap between the two guard rings 7.5 um apart. The source columns are joined by a
metal 2 strap across the middle of the fingers, which ends on the VSS spine over the ring's
left side. The resistor's segments lie as rows, joined in series at alternate ends by metal 1,
so the free ends of the first and last rows are both on the left, level with the gate bar and
the drain bar. LVS merges the ten segments into one resistor.

=========== ===========================================================================
Device      Arrangement
=========== ===========================================================================
xm1         one row of 12 fingers of 5/0.5 um, sources on the seven even columns (both
            ends included), drains on the six odd columns, gate contacts below; P-tap
            ring with metal 1 on its left side only
xrf         10 rows of 50/0.35 um at a pitch of 0.83 um, the first (XI) level with the
            gate bar and the last (XO) level with the drain bar; its own P-tap ring with
            metal 1 on both long sides
=========== ===========================================================================

Both rings are tied to VSS, the transistor's through the spine and the resistor's through a
metal 1 rail that runs from the spine along the bottom of the cell. XI crosses the transistor
ring's right side, and XI and XO cross the resistor ring's left side, where neither ring has
metal 1.

Straps
~~~~~~

The straps are sized for 0.25 mA. The amplifier carries the mirror's output, at most the DAC's
full scale at code 31 (220 uA, within 1% by the DAC's row) through the mirror (within 1% by its
row), which is 224 uA at most. Each finger carries a twelfth of it, so an inner source or drain
column carries a sixth. The limits are the DC averages at Tj = 90 C of the kit's technology LEF
(sky130_fd_sc_hd.tlef in the sky130hd platform of the flow), and every strap and via stack
stays at least a factor of four below them.

========================= ======= ==================== ========= ================ =============
Strap or via stack        Layer   Size                 Current   Density          Limit
========================= ======= ==================== ========= ================ =============
drain columns and risers  metal 1 0.23 um wide         0.042 mA  0.18 mA/um       2.8 mA/um
XO bar                    metal 1 0.4 um wide          0.25 mA   0.63 mA/um       2.8 mA/um
source columns            metal 1 0.23 um wide         0.042 mA  0.18 mA/um       2.8 mA/um
column contacts           mcon    14 cuts per column   0.042 mA  0.003 mA a cut   0.36 mA a cut
source column vias        via 1   1 cut per column     0.042 mA  0.042 mA a cut   0.29 mA a cut
source strap              metal 2 0.5 um wide          0.25 mA   0.50 mA/um       2.8 mA/um
strap to spine            via 1   6 cuts               0.25 mA   0.042 mA a cut   0.29 mA a cut
VSS spine                 metal 1 1.3 um wide          0.25 mA   0.19 mA/um       2.8 mA/um
========================= ======= ==================== ========= ================ =============

XI carries no DC current, and the rail only ties the rings.

Ports
~~~~~

=========== ======= ===========================================================
Port        Layer   Place
=========== ======= ===========================================================
XI          metal 1 gate bar, in the gap between the two rings
XO          metal 1 drain bar, above XI in the same gap
VSS         metal 1 spine on the left side, at the rail
=========== ======= ===========================================================

Capacitance at the pins
~~~~~~~~~~~~~~~~~~~~~~~

The wiring capacitance extracted by ``make layout`` (build/extracted/amp.spice) is 2.45 fF
between XI and XO, 6.20 fF from XI to VSS and 8.17 fF from XO to VSS. Each joint of the
resistor adds 0.39 to 0.68 fF to VSS and 0.30 fF to the next joint, and XI and XO each see
0.30 to 0.32 fF to the joint beside them. The device's own capacitance is far larger. At tt
the amp bench gives an effective XI-XO capacitance (the imaginary part of the short-circuit
transfer admittance over ω) of 61.5 fF on the schematic (``signoff sim signoff/amp.toml amp
--corner tt --schematic``) and 60.4 fF on the extracted netlist (the signoff run below), whose
resistor spreads its capacitance over ten segments. Its input capacitance with XO at AC ground
is 186.3 and 193.7 fF. The 2.45 fF between XI and XO is under 0.1% of the 3 pF C0 of
the negres bench's crystal.

Results
~~~~~~~

The amp bench feeds 123 uA from an ideal current source into XO and biases XI through Rf alone.
It drives XI through 1 uF and holds XO at AC ground through 1 uF, and gm is the real part of
the short's current over v(XI) at 16 MHz. The figure is void unless the drain sits between
0.2 V and VDD - 0.2 V with XI within 5 mV of it. The amp configuration simulates the merged
netlist (build/extracted/amp_merged.spice), named through its ``merged`` var, which ``make
layout`` empties while it extracts the netlist that is merged. The figures below are from
``signoff run signoff/amp.toml``.

================================== ===========================================================
Check                              Result
================================== ===========================================================
DRC (KLayout deck, Magic full)     no violation
LVS                                2 devices and 3 ports match
extracted netlist                  12 fingers (one device when merged), 10 resistor segments,
                                   21 capacitors (23.7 fF of wiring)
drain voltage at 123 uA            0.688 V (tt), 0.677 (ss_hot), 0.744 (ss_cold), 0.710
                                   (ff_cold), XI within 1 nV of it
gm at 16 MHz, extracted            2.025 mS (tt), 1.798 (ss_hot), 2.324 (ss_cold), 2.359
                                   (ff_cold), against at least 1.3 mS
================================== ===========================================================


Peak detector
-------------

The peak detector (peakdet) is drawn by layout/peakdet.tcl, and ``make layout`` writes
build/layout/peakdet.gds. The cell is 166.4 by 90.3 um (15,006 um2). Two NMOS rows on the
substrate sit at the bottom: the five sink stacks, and above them the bias chain, the three
power-down sinks and the enable inverter's NMOS. A routing channel with one metal2 track for
each of 12 nets lies above them. Over the channel the isolated row sits in one deep n-well, and
the PMOS row (the chain's mirror, the pbias pull-up and the enable inverter's PMOS) sits in its
own n-well 5 um to its right. The four MIM capacitors and the three poly resistors stand in a
row over both.

.. image:: layout_peakdet.png
   :width: 60%

The followers, the replica units and the bias copies take their body from their source, so each
group sits on a p-well of its own. The deep n-well carries the kit's n-well ring and N-tap ring
(sky130::deep_nwell_draw), tied to VDD, and an n-well strip between every two neighbours on
different p-wells splits its inside into six p-wells: level, then REF and PEAK in turn. Each
device keeps the generator's P-tap ring, which is wired to its source net, so the extracted
netlist carries the body on PEAK, REF or level as the schematic does.

================================= ==============================================================
Devices                           Arrangement
================================= ==============================================================
xm11, xm12 and xm19a to xm19d     one row, replica unit (R, 3.2/0.5 um) and follower (F,
                                  4/0.5 um) in the order R F R R F R, so both groups have their
                                  centroid at the row's centre
xm7 to xm10                       one device of four 4/0.5 um fingers at the left end of the same
                                  deep n-well, on the level p-well
xm13 to xm18, xm20 to xm25 a to d five alike stacks of six 0.42/4 um fingers in series on one
                                  diffusion, REF or PEAK on the left and VSS on the right, in
                                  the order a b hold c d
xm1a to xm1g                      seven 3.1/4 um fingers in series on one diffusion
xm5, xm6                          four lvt fingers of 8/16 um in the order A B B A (A the diode
                                  on pbias, B the copy on top), sharing their VDD columns
xc1, xr3                          side by side above the left half of the isolated row, over
                                  the first follower
xc2, xc3, xc4                     to their right, the hold capacitor over the right half of the
                                  isolated row
================================= ==============================================================

The hold capacitor is one MIM of 38 by 38 um, as in the schematic, drawn by the kit's generator
with its width limit raised from 30 to 38 um. Both DRC decks pass it. Every capacitor's top
plate drops in metal4 to a via 2 um below its bottom plate and continues in metal3. The
resistors are snakes of an even number of segments, so both heads sit at the bottom: bias_res
(xr1) has 10 segments of 39.04 um, coupling_res (xr3) 14 of 35.89 um and level_res (xr2) 10 of
33 um, which extract at 383.23, 499.99 and 327.01 um against 383, 500 and 327 um. Each
resistor's P-tap ring is tied to VSS from its bottom side.

The gate net stays out of the channel. It runs on a metal2 track of its own above the isolated
row, from the follower gates to the input capacitor and the coupling resistor placed next to
them, because every femtofarad on it divides the swing against the input capacitor. With
the first cut's 0.25 pF capacitor and its bottom plate on gate, the net carried 27.8 fF of
wiring and the threshold read 5 to 8 mV above the schematic's at every corner, which raised
the flag's rise to 189.0 mV at ss_hot on the whole oscillator. The capacitor is now 13 by
13 um (0.35 pF) with its bottom plate on XI, and the gate net carries 29.7 fF of wiring, of
which 16.6 fF is to XI. The offset resistor xr1 went from 371 to 383 um at the same time, which
raises the threshold by about 5 mV and centres the flag's band between its limits on the whole
oscillator (rise 188.0 mV at ss_hot, code 16, fall 115.1 mV at ff_cold, code 0, flag bench
on all six drawn cells). The ports are labelled on metal2 at the left end of the channel.

Every current of the detector comes from VBN, so it does not depend on the code. The largest
supply current of the four corners, 3.58 uA at ff_cold (3.24 uA at ss_hot, 85 C), both from the
peakdet bench at 230 mV of swing, is taken as the current of every strap and via below.

================================== ==================== ============ ========================
Strap or via stack                 Layer, width or cuts Current      Half the rule
================================== ==================== ============ ========================
VDD and VSS channel tracks         metal2, 0.5 um       3.58 uA      0.70 mA
supply straps of the four rows     metal2, 0.5 um       3.58 uA      0.70 mA
supply wires, straps to tracks     metal3, 0.5 um       3.58 uA      1.70 mA
via2 at each end of those wires    one cut              3.58 uA      0.24 mA
columns and rings, and their mcon  metal1 0.23 um, mcon 3.58 uA      0.32 mA, 0.18 mA
via1 from columns and rings        one cut              3.58 uA      0.145 mA
capacitor top-plate drops          metal4 0.6 um, via3  AC only      2.0 mA, 0.24 mA
================================== ==================== ============ ========================

The figures below are from ``signoff run signoff/peakdet.toml`` with the 0.35 pF capacitor, whose peakdet
bench drives XI from 10 ohm with a 16 MHz sine whose amplitude is held at 80 mV for 5 us and
then ramped at 5 mV/us to 230 mV, with VBN from a copy of the DAC's 3.1/4 um diode at its 10 uA,
EN high, and 0.2 pF on PEAK and REF for the comparator's inputs. The threshold is XI's amplitude
where PEAK first rises through REF. The same bench with the ramp at 2.5 mV/us reads it 1.8 mV
lower on the schematic at tt. The row simulates build/extracted/peakdet_merged.spice, with the
parallel fingers merged, which gave the same threshold as Magic's full netlist at tt in the
first cut (147.91 mV, ``-D merged=build/extracted/peakdet.spice``).

================================== ===========================================================
Check                              Result
================================== ===========================================================
DRC (KLayout deck, Magic full)     no violation
LVS                                62 devices and 7 ports match
extracted netlist                  64 devices, 194 capacitors (856 fF of wiring)
detector threshold, extracted      146.3 mV (tt), 168.5 (ss_hot), 162.9 (ss_cold), 123.5
                                   (ff_cold), against 100 to 200 mV
first cut (0.25 pF), extracted     147.9 mV (tt), 169.8 (ss_hot), 164.5 (ss_cold), 125.7
                                   (ff_cold)
first cut, on the schematic        140.7 mV (tt), 161.4 (ss_hot), 156.7 (ss_cold), 119.8
                                   (ff_cold), from ``signoff sim`` with ``--schematic``
REF at the threshold               0.541 V (tt), 0.606 (ss_hot), 0.591 (ss_cold), 0.473
                                   (ff_cold)
================================== ===========================================================

Comparator
----------

The comparator is drawn by layout/comparator.tcl, and ``make layout`` writes
build/layout/comparator.gds. The cell is 110.9 by 73.1 um (8,107 um2). The NMOS load row sits at
the bottom, and above it a row holds the tail bias, the stage keeper and arming stacks, the
output buffer's NMOS, the enable inverter's NMOS and the arming and power-down NMOS. A channel
of 18 metal2 tracks lies above them. Over the channel sits the input pair in an n-well of its
own, tied to the tail, and above it the PMOS row in a VDD n-well 1.65 um clear of it. The arming
capacitor (32 by 32 um, drawn as in the schematic with the generator's width limit raised to
32 um) stands to the right of the PMOS rows.

.. image:: layout_comparator.png
   :width: 60%

The pair and the load are drawn in pairs of fingers around a shared drain, with a dummy at each
end whose gate, source and drain are on the row's supply (tail or VSS), so LVS drops it.

=================== ============================================================================
Devices             Arrangement
=================== ============================================================================
xm4, xm5            one row of 18 lvt fingers of 10/2 um: dummy, A A B B B B A A A A B B B B A A,
                    dummy (A xm4 on PEAK, B xm5 on REF), sources on the tail
xm6, xm7, xm10,     one row of 4/2 um fingers: dummy, E E A A B B B B A A F F, dummy (A the left
xm11                diode xm6, B the right diode xm7, E xm10 to stage, F xm11 to mirror)
xm8, xm9            one row of 4.2/2 um fingers: dummy, C C D D D D C C, dummy (C xm8 on left,
                    D xm9 on right)
=================== ============================================================================

The schematic gives xm6 to xm11 as single fingers. The layout draws them as four fingers of
4 um (xm6, xm7), four of 4.2 um (xm8, xm9) and two of 4 um (xm10, xm11), with the same total
width and length, and LVS merges the parallel fingers, so the schematic is unchanged. The ports
are labelled on metal2 at the left end of the channel.

The comparator's currents come from VBN, with no dependence on the code, and its output buffer
draws no DC current. The largest supply current of the four corners, 3.85 uA at ff_cold
(3.35 uA at ss_hot, 85 C), from the comparator bench with the flag low, is taken as the current
of every strap and via.

================================== ==================== ============ ========================
Strap or via stack                 Layer, width or cuts Current      Half the rule
================================== ==================== ============ ========================
VDD and VSS channel tracks         metal2, 0.5 um       3.85 uA      0.70 mA
supply straps of the four rows     metal2, 0.5 um       3.85 uA      0.70 mA
supply wires, straps to tracks     metal3, 0.5 um       3.85 uA      1.70 mA
via2 at each end of those wires    one cut              3.85 uA      0.24 mA
columns and rings, and their mcon  metal1 0.23 um, mcon 3.85 uA      0.32 mA, 0.18 mA
via1 from columns and rings        one cut              3.85 uA      0.145 mA
arming capacitor's top-plate drop  metal4 0.6 um, via3  0.26 uA      2.0 mA, 0.24 mA
================================== ==================== ============ ========================

The figures below are from ``signoff run signoff/comparator.toml`` (the cell as drawn at commit
8dd5732, whose cross-coupled load is again 1.05 times the diode), whose comparator bench holds
REF at 0.5375 V (the detector's REF at tt in its own bench) and ramps PEAK from 15 mV under
REF to 15 mV over it and back at 0.01 mV/us, from 10 us, after the arming delay, with VBN from
a copy of the DAC's diode at 10 uA and EN high. The thresholds are PEAK - REF where OSC_OK
crosses VDD/2. The ramp is this slow because the comparator answers an overdrive of a
millivolt or two in microseconds, and a faster ramp reads the width wider. The same bench with
the ramp's rate changed reads the width on the extracted netlist at tt as 7.99 mV at 1 mV/us,
2.87 mV at 0.1, 1.72 mV at 0.01 and 1.52 mV at 0.0025 mV/us.

================================== ===========================================================
Check                              Result
================================== ===========================================================
DRC (KLayout deck, Magic full)     no violation
LVS                                35 devices and 7 ports match
extracted netlist                  69 devices (every finger and six dummies), 152 capacitors
rising threshold, extracted        0.90 mV (tt), 0.94 (ss_hot), 0.90 (ss_cold), 0.83 (ff_cold)
falling threshold, extracted       -0.82 mV (tt), -0.84 (ss_hot), -0.81 (ss_cold), -0.73
                                   (ff_cold)
hysteresis, extracted              1.72 mV (tt), 1.78 (ss_hot), 1.71 (ss_cold), 1.56
                                   (ff_cold), against at least 1 mV
================================== ===========================================================

The static hysteresis only has to keep OSC_OK from toggling on the noise of PEAK (38 uV rms,
kT/C on 2.9 pF) and on the part of its 3 mV ripple at 16 MHz that the comparator's answer of
some 2 us lets through, so the row asks for 1 mV. The flag's band on the flag bench's ramps is
mostly the detector's and the comparator's lag. A load of 1.175 times the diode gave 10 to 11.5
mV of static hysteresis on the schematic, but widened the flag's band, on the detector as first drawn, to
a rise of 197.4 mV at ss_hot and a fall of 108.8 mV at ff_cold (flag bench, one code each),
against 200 and 100 mV, and was left out. The row simulates
build/extracted/comparator_merged.spice, which gives the same width as Magic's full netlist at
tt (1.7193 against 1.7194 mV, ``-D merged=build/extracted/comparator.spice``).

Squarer
-------

The squarer is drawn by layout/squarer.tcl from the kit's Magic device generators, and
``make layout`` writes build/layout/squarer.gds. The cell is 152.4 um wide and 47.3 um tall
(7211 um²). A routing channel of 31 metal 2 tracks, one for each net, runs the length of the
cell, with VDD as its top track and VSS as its bottom one. The transistors are single fingers
without guard rings, placed above and below the channel. Those above have their gate contact on
top and those below have it at the bottom, so the source and drain columns run straight to
their tracks in metal 1, and each gate rises through via 1 and via 2 to a metal 3 wire that
drops across its own device onto its track. Along its length the cell is divided into four
segments, each with transistors on one side of the channel only, so no two of these wires
cross. The passives fill the other side and reach their tracks in metal 4.

.. image:: layout_squarer.png
   :width: 80%

The picture is drawn from the built GDS by layout/png.py (``make png``).

=============== ====================================== ==========================================
x (um)          Above the channel                      Below the channel
=============== ====================================== ==========================================
2 to 36         the 20 logic PMOS                      the clear delay's resistor xdelay
38 to 113       the bias resistors xr1 to xr4          the 20 logic NMOS with xdelay_cap, the
                                                       latch capacitors xcap_master and
                                                       xcap_slave, then the input NMOS
115 to 141      the input PMOS, then xmp2, xmp3 and    the coupling capacitor xc1
                the output gate's PMOS
143 to 150      none                                   xmn2, xmn3 and the output gate's NMOS
=============== ====================================== ==========================================

The PMOS of each segment share one n-well, with an n-tap row under a VDD rail along its top, and
the NMOS segments have a substrate-tap row under a VSS rail along their bottom. Each rail is
linked to its supply track at both ends. The ports are VDD and VSS on the rails of the chain's
segments (metal 1), XI on the top plate of xc1 (metal 4), CLK at the right end of its track and
EN and OK at the left end of theirs (metal 2).

The replica and the first stage are placed as follows.

=========================== ======================================================================
Devices                     Arrangement
=========================== ======================================================================
xmpr, xmp1                  side by side above the channel in the order xoff_bias, xmpr, xmp1,
                            xoff_n1, all with the source on the left and the gate contact on top
xmnr, xmn1                  side by side below the channel, the foot node on the left and the
                            gate contact below, under the right end of the bias resistors
xfoot_replica, xfoot1       side by side next to xmn1, in the same orientation
xc1                         14 by 14 um MIM below the input PMOS. Its bottom plate (in) reaches
                            the in track in metal 4, and its top plate is XI.
xr1 to xr4                  snakes of 22 legs, side by side from bias on the left to in on the
                            right and joined at their heads in metal 1 (r1 to r3). xr4's end is
                            5 um from xc1.
=========================== ======================================================================

The in track lies between the bias and VDD tracks, so that no switching net runs beside it. Magic
extracts a snake resistor of n legs of length L as n (L + 0.13) - 4.29 um, provided that L is on
the 10 nm grid (a leg of 9.975 um came out 3.5 um longer in all), so the legs are sized from the
schematic's length and rounded to that grid. The extracted lengths are 250.03 um for each of
xr1 to xr4 (22 legs of 11.43 um) and 400.11 um for xdelay (40 legs of 9.98 um).

The generator alternates the gate contacts of 0.15 um fingers from one side to the other, which
would put one of them on the channel side. xgate_ph and xgate_pc are therefore each drawn as two
separate 4 um devices, which LVS merges into the schematic's W = 8 um, nf = 2 device.
``make layout`` merges them the same way with layout/merge_fingers.py, and
signoff/squarer.toml simulates build/extracted/squarer_merged.spice (57 transistors). The
configuration names that file through its [vars] entry ``merged``, which the Makefile sets
empty for ``signoff extract``, because the merged netlist is made from that extraction.

Supply straps
~~~~~~~~~~~~~

The straps are sized for the supply current averaged over the squarer bench's 16 measured
periods. It is highest at ff, 1.98 V and 85 C, 18.7 uA (``signoff sim signoff/squarer.toml
squarer --corner ff_cold --at temp=85``, at commit 7a2a21f), against 11.3 uA at tt, 8.3 at
ss_hot, 6.9 at ss_cold and 15.9 at ff_cold in the run named below. Every strap carries at most
this whole current. The limits are the kit's DC average ones at Tj = 90 C, from the sky130hd
technology LEF.

=================================== =========================== ============ ====================
Strap or via stack                  Size                        Current      Limit
=================================== =========================== ============ ====================
VDD track                           metal 2, 0.6 um wide        18.7 uA      1.68 mA (2.8 mA/um)
VSS track                           metal 2, 0.6 um wide        18.7 uA      1.68 mA (2.8 mA/um)
VDD rails over the PMOS, with       metal 1, 0.5 um wide        18.7 uA      1.4 mA (2.8 mA/um)
the n-taps
VSS rails under the NMOS, with      metal 1, 0.5 um wide        18.7 uA      1.4 mA (2.8 mA/um)
the substrate taps
rail to track links, two at each    metal 1, 0.5 um wide, and   18.7 uA      0.58 mA (0.29 mA
rail                                two via 1                                a via 1)
source column of a transistor       metal 1, 0.23 um wide, one  18.7 uA      0.29 mA (via 1),
                                    via 1 at its track, one or               0.36 mA (mcon)
                                    more mcon
xc1's bottom plate to the in track  metal 4, 0.4 um wide, via 3 12 uA peak   0.48 mA (via 2 and
                                    and via 2                   at 0.3 V,    via 3)
                                                                no mean
=================================== =========================== ============ ====================

Each is at least 15 times below its limit. The supply current peaks at 0.80 mA at ff_cold for a
fraction of a nanosecond at each edge of CLK, while the output gate charges the 50 fF load. At
that peak the tracks, the rails and the chain rail's two links (four via 1, 1.16 mA) stay within
their limits, while each of the two source vias of the output gate's pull-up may carry about
0.4 mA. Their mean is about 1.6 uA (50 fF at 1.98 V and 16 MHz).

Results
~~~~~~~

The squarer bench (benches/squarer.sp) drives XI directly with a 0.3 V, 16 MHz sine about VDD/2
from 10 ohm, holds EN and OK high through 1 kohm and loads CLK with 50 fF. It integrates in
steps of 0.05 ns and takes the duty as the time above VDD/2, interpolated linearly across each
step, between the first rising edge after 2 us and the 17th. The run gives no figure unless the
operating point holds in within 1 mV of bias, the 16 periods span 1 us within 1%, 31 to 33
crossings fall between the two edges and CLK comes within 10% of each rail. The cases
squarer_known, squarer_lost_pulse, squarer_glitch and squarer_in_off_bias in tests/ check these
readings on a stand-in. At ss_cold, steps of 0.025 ns gave 52.235% against 52.213% (a run
outside the configuration). The schematic gives 50.58% at tt and 51.70% at ss_cold
(``signoff sim ... --schematic``).

The figures below are from ``signoff run signoff/squarer.toml`` at commit 7a2a21f, which ended
in SIGNOFF PASS.

================================== ===========================================================
Check                              Result
================================== ===========================================================
DRC (KLayout deck, Magic full)     no violation
LVS                                65 devices and 6 ports match
extracted netlist                  67 devices (the output gate's four fingers), 288
                                   capacitors, 394.9 fF of wiring
duty cycle of CLK, extracted       50.36% (tt), 50.93% (ss_hot), 52.21% (ss_cold), 50.06%
                                   (ff_cold), against 45 to 55%
================================== ===========================================================

The extracted wiring capacitance at the pins (build/extracted/squarer.spice) is 19.5 fF on XI
(18.0 fF of it to in, across xc1, and 1.4 fF to VSS), 12.7 fF on CLK, 18.3 fF on EN (4.3 fF of it
to OK) and 11.1 fF on OK. The devices' own capacitances are in their models.
