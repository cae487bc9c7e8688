Design notes
============

Each entry is a failure met while designing the transistor-level cells, with its cause and
fix. Figures are from the schematic at the corner named.

Mirror
------

**The sizing rule at W5/W = 0.8 saturated M6.** With W5/W' = 0.989 the saturated M5 and the
triode M6 differ by only 1.1% in current. Channel-length modulation and DIBL of M5, whose
drain sits at its VSG, move its current by more than that, so M6 left the triode region and
its drop settled at 0.41 to 0.75 V instead of near VDSAT (tt and ss_cold, L = 0.5 to 4 um).
The input node then sat so low that Ms1 was in triode and the gain error reached 9% at code
0. The rule is applied with W5/W = 0.4 (W5/W' = 0.865). At L = 2 um the simulated drop was
0.12 to 0.22 V over corners and codes, 6 UT at code 0 and ss_cold, which led to the longer
M5 and M6 below.

**The paper's second triode branch (M7) is not used.** In the dynamic-bias circuit of Cong and
Geiger, Fig. 4(c), two triode branches make the gate bias of the level shifters and the
cascode. Here Ms2 is diode-connected at the output cascode's source and Ms1 takes its gate
from it, so the input node follows the output node and VDS1 equals VDS2 whatever the cascode
gate does. The generator then has one bias to make (the gate of M3), and M4, M5, M6 with
their Msx1 and Msx2 copies make it. A regulated cascode driven from Ms2's drain, as the
figure suggests, closes a positive loop in this form.

**Ms1 and Ms2 at different drain voltages.** Ms1's drain is the gate line and Ms2 was a
diode, so their VSD differed by 0.29 V at code 0 and DIBL moved VDS1 - VDS2 by 2.7 mV; the two
Ib sinks differed in VDS by the same amount. Together they gave 0.9% gain error at code 0 (tt).
Ms1 and Ms2 went to L = 2 um, and a poly resistor carrying Ib sits in Ms2's drain and ahead
of the gate-line sink, which brings both differences near zero at mid code (25 kohm in the
first cut, 10 kohm since the level shifters were widened).

**The dynamic-bias generator had a zero-current state.** At ss_cold the start-up bench left
the gate line at 0.46 V against 0.82 V at the operating point, with the cascode gate near
VDD, M3 and Ms42 off, no current in the IIN/4 copies and XO at 0 V. Nothing in that path
is referenced to IREF, so it could rest there. A 1 uA VBN sink on the cascode gate keeps
Ms62 conducting, and an equal sink on M5 keeps the M5 and M6 currents matched, because
the extra current in M6 alone pushed it out of the triode region and raised VDS1 to 0.36 V.
Both are now switched off once the IIN/4 path conducts (see below). The start-up bench also gave a passing figure for
that case, because it took the end of the run as the settling time; a node still off its
operating point at the end now voids the figure.

**The rule lost its hold to M5's DIBL.** With M5 and M6 at L = 2 um, the diode M5 sits at
VSD = VSG (0.37 to 0.75 V) against 0.1 V on M6, and its DIBL raised its current by 10 to 25%
over the current it would carry at M6's drain voltage. VSD6 then read 4.6 to 6 UT at code 0,
and the extra VSD1 was what the level shifter Ms1 lacked at ff, 85 C, where VSG1 is 0.29 V.
M5 and M6 are now at L = 8 um with W scaled to keep W/L. Forcing M5's VSD down to 0.15 V moves
VSD6 by 7 to 10 mV at L = 8 um, against 25 to 42 mV at L = 2 um (single-device runs at 7.5 uA,
ff, 85 C and ss_cold).

**The 40/2 um level shifter was not in weak inversion.** At 10 uA its VDSAT was 0.19 V at ff,
85 C, more than the 0.13 V that M1 left it. The level shifters are 320/2 um (VDSAT near
0.08 V), and the Ib·R drop of Ms2's self-bias is 0.09 V, near their own VEB, so that Ms2's
VSD follows Ms1's over the corners. The gain error at ff, 85 C went from 1.97% to 0.18%.

**M5 and M6 at L = 8 um took the input loop to 25 degrees.** Their 37 pF on the generator's
gate node slowed the path from the gate line through M4 and the IIN/4 copies to the cascode
gate, and that path peaked near 10 MHz inside the input loop (ss_cold, code 31). A MOS
capacitor of about 4 pF from the cascode gate to VSS brings the margin back to 65 degrees or
more at every corner.

**Ib sinks of 0.775/8 um fingers stalled Newton.** Built from that finger, the mirror bench
needed four times as many Newton iterations (38,000 against 10,000 for 160 points), because
the models' bin at that width converges badly. The sinks are 1.55/8 um fingers.

**The start-up sinks set the replicas' density at code 0.** They carried 1 to 1.4 uA, a
fifth of IIN/4 at code 0, through M5, M6 and Ms62, which raised VSD6 and VSD1 above the rule's
value by 10 to 30 mV. Smaller sinks (0.2 uA) let the DC solution settle in the zero-current
state at ss_hot and ss_cold. The sinks now stay at 1 uA but are switched off by a detector on
the IIN/4 path once it conducts.

**The output cascode left saturation fast and hot.** At 230 uA, VDD - 0.35 V and ff, 85 C,
the 400/1 um M3 was 24 to 31 mV into triode. It is 800/1 um.

**Every DC point of the mirror bench steps gmin.** Under the simulator settings of the
sign-off runs, about two thirds of the points of a DC sweep of the mirror, even 10 mV apart in
output voltage, fall back to dynamic gmin stepping, with the first cut's mirror as with this
one. The mirror bench takes about 7 s a run for 160 points. No simulator option tried
(iteration limits, tolerances, gmin, rshunt) removed it.

DAC
---

**Standard PMOS in the cascode bias ran out of headroom.** A pfet_01v8 needs 1.2 to 1.38 V
of VSG at 6 uA at ss and -40 C, which left the bias copy sink in triode. The bias mirror is
built on pfet_01v8_lvt.

**Sink gates behind the VBN resistor made the reference loop ring.** The 2.5 pF of sink gate
capacitance sat behind an RC pole. Every sink gate now hangs on RGATE, which the core joins
to IREF, the dominant node, and VBN is made apart from it (see below).

**Full scale was 1.6 to 5.9% low.** The models give more current per micron at W = 3.1 um
(the reference) than at W = 2 um (the unit), so the LSB was 6.07 to 6.35 uA against 200/31 uA
and full scale 208 to 217 uA. Every current source is now a copy of one finger of W = 0.5 um
and L = 9 um: 14 in the reference, 9 in a unit and 28 in the base leg. 14:9 is the smallest
pair within 1% of 31:20 and sets the LSB 0.36% low. The cascodes and switches are scaled by
the finger count of their leg. The dnl bench now reads an LSB of 6.435 to 6.438 uA, full
scale of 219.5 to 219.6 uA and code 0 at 20.02 to 20.03 uA at the DAC's own output, at the
four corners and the four crossings, and the unit's sigma(I)/I is 0.54% over 30 mismatch
samples at tt (DAC alone, while working). The netlist is typed out by cells/make_dac.py.

**Narrow fingers would have moved VBN.** A reference of 14 narrow fingers at the same current
density sets its gate where each finger carries 0.71 uA, but the models shift the threshold of
narrow devices further over process than that of the 0.42 to 3.1 um sinks that the other
cells copy from VBN. In DC sweeps of single devices (0.45 V drain, every corner and crossing)
such a reference of W = 0.5, L = 9 um fingers raised the current of a W = 3.1, L = 4 um copy
by 14% at tt, 30% at ss_cold and 2 to 4% at ff. Over finger widths of 0.42 to 1 um the spread
between the slow and fast corners was 12 to 40%. VBN is therefore made apart from the
reference: a copy of 14 fingers feeds an lvt PMOS mirror, which drives 10 uA into a W = 3.1,
L = 4 um diode and 3.3 uA into the cascode-bias diode. A W = 3.1 um and a W = 2 um copy at VBN
(0.5 V drain, DAC alone with IIN held, while working) carry within 2.1% of their current with
the first-cut DAC at every corner and crossing (-2.0% at ss_cold, +1.9% at ff, 85 C, 1.98 V). The copy leg has no cascode, because a cascode biased
from vcas would let vcas and the copy rest at zero current together.

**Bias mirror fingers of W = 4, L = 4 um stalled Newton.** With the lvt mirror built from
those fingers, every point of a DC sweep of the DAC alone fell back to gmin stepping (150
Newton iterations a point). At L = 3 um no point does (11 iterations a point).

Detector and squarer
--------------------

**Follower body effect.** The peak follower's source moved by only 0.65 of the gate swing.
The followers and their bias copies have their body on the source (isolated p-wells).

**No hysteresis at ff, 85 C, 1.6 V.** The comparator's input pair was in triode. The follower
level was raised to 0.45 V and the load devices changed to W = 4, L = 2 um.

**Threshold drift.** Narrow VBN sinks moved 16% over corners, and the follower loss drifted
40 mV from cold to hot. The bias chain uses full-width unit copies, and the replica runs at
2.5 times the follower's current density.

**Flag rose only near 200 mV at ss_hot.** The flag bench (a 10 mV/us ramp of XI amplitude
from a 100 mV hold to a 200 mV hold and back) found no rise on the ramp at ss_hot: the flag
rose only during the 200 mV hold. The static crossing of PEAK and REF sits at 138 to 166 mV
of amplitude over the corners, but the comparator's hysteresis was +/- 11 mV at its input
(cross-coupled loads 1.2 times the diodes), which is about +/- 19 mV of amplitude, and the
detector's settling added about 8 mV more on each side. The cross-coupled loads are now 1.1
times the diodes (+/- 6 mV at the input, comparator alone, every corner), and the bench's
ramp is 5 mV/us.

**OSC_OK rose during the supply ramp.** The comparator's output stage floated near 0.4 VDD
below 1 V of supply. A weak VBN sink holds it low until the pull-up has current, and the
output buffer was resized so that it stays low at low supply.

**Standard-threshold squarer stages were too slow at ss and -40 C.** Their trip-point current
fell below 0.1 uA. The replica and the first two stages are on low-threshold devices, at
L of at least 0.35 um, the shortest that the lvt PMOS model bins.

**The flag thresholds spread too far over mismatch.** Over 30 mismatch samples at ss_hot the
flag bench read the rise at 155.5 to 198.0 mV (sigma 10.4 mV) where it switched on the ramp,
and in two samples OSC_OK did not rise before the 200 mV hold. The shares were found from DC
operating points of the same 30 samples with XI at rest: REF - PEAK, plus the comparator's trip
points on a slow ramp of its input, with the mismatch of one group of devices at a time. The
kit uses a device's mult only to scale its mismatch, so mult = 1e12 switches it off. One
millivolt at the comparator's input is about 1.4 to 1.65 mV of amplitude at ss_hot.

=================================================  ==============  ==============
Group (30 DC samples, ss_hot)                      sigma before    sigma after
=================================================  ==============  ==============
comparator input pair (lvt, 10/1 um, now 80/2 um)  4.7 mV          1.0 mV
chain current mirror xm5, xm6 (2/2 um, now 16/16)  3.6 mV          0.75 mV
replica follower (3.2/0.5 um, now four units)      2.3 mV          1.7 mV
followers xm11, xm12 (unchanged)                   1.65 mV         2.0 mV
comparator loads (4/2 um, now 16/2 um)             1.6 mV          0.85 mV
VBN from the DAC and mirror                        1.4 mV          1.55 mV
each sink stack, xr1                               0.5 mV or less  0.5 mV or less
all devices                                        7.1 mV          3.5 mV
=================================================  ==============  ==============

The lvt PMOS mismatch coefficient is 10.9 mV um against 5.9 mV um for the standard PMOS, so
the pair is 160 um2 per side. The mirror that copies the chain current into xr1 is 256 um2 per
side on lvt devices, the comparator loads and their output copies are four times wider, and
the replica is four units of 3.2/0.5 um, each on its own copy of the hold stack, which keeps
its 2.5 times the followers' current density. Each figure rests on 30 samples, so it is good
to about 15% (the followers and VBN read higher after the change for that reason). The
followers were left alone, because their gate capacitance divides the swing with the 0.25 pF
coupling capacitor: two units at L = 1 um took the gate's share of XI from 0.90 to 0.86 and
the load on XI from 28 to 40 fF (AC run of the detector alone, ss_hot).

**REF rose with the amplitude.** With the devices above resized, the flag bench moved the rise
at ss_hot from 183.7 to 173.3 mV, far more than the DC offsets predicted, and most of the move
came from the replica's fourfold current. The node bias had no AC ground: the diodes xm7 to
xm10 reach VSS through the 330 kohm xr2, so xr3 carried about a third of the gate's swing onto
bias and, through the chain's current source, onto top (125 mV peak to peak at 200 mV of
amplitude, ss_hot). The replica follower rectified it, and REF rose by 12 mV between the
100 mV and 200 mV holds, by an amount that followed the replica's current and the corners of
the resistors and capacitors. A 1 pF capacitor on bias leaves 6 mV peak to peak and holds REF
within 1 mV. Every threshold then fell by 20 to 28 mV, the gain from amplitude to PEAK - REF
went from 0.57 to 0.70 at ss_hot, and the spread of the thresholds over the corners and
crossings narrowed by 15 mV.

**The offset followed the process.** The drop across xr1 carried two process terms. The
0.35 um poly body reads 7% higher at ff than at ss, because the poly CD moves its width, and
the four 2/4 um chain sinks against the 3.1/4 um VBN diode gave 7% more current at ff. The
standard-threshold PMOS mirror also needed 1.3 V of VSG at ss and -40 C, which left the sink
stack 0.3 V. xr1 is now 1.41 um wide (1.6% between ss and ff), the chain stack is seven copies
of the VBN diode's own 3.1/4 um (1.24 to 1.34 uA over the corners and crossings, and lowest
when hot, which lowers the hot thresholds), and the mirror is on lvt devices. The
cross-coupled loads went from 1.1 to 1.05 times the diodes, which brings the rise and fall
closer together: the comparator alone now trips 5.2 to 6.8 mV apart at its input over the
corners (6.8 to 9.2 mV before), and 4.6 mV apart in the closest of the 30 samples at ss_hot.
xr1's length (371 um, 110 mV at tt) then sets the window, balanced between the fall at
ss_passives_low and the rise over mismatch at ss_hot.

With these changes the flag bench over the same 30 mismatch samples at ss_hot reads the rise
at 161.8 to 184.6 mV (sigma 4.8 mV) and the fall at 128.2 to 155.6 mV (sigma 5.6 mV), every
sample with both figures and XI's DC within 1.8 mV of XO's (signoff sim, 72 CPU-minutes). The
DC samples had put the three highest rises (samples 10, 13 and 19) within 0.6 mV of each other
at the comparator's input, and the bench read them at 183.7 to 184.6 mV.

Enable and power-down
---------------------

**The squarer cut the last clock pulse short when EN fell.** The flip-flop that gates CLK is
cleared once EN has been low for about 0.25 us, through a 400 kohm poly resistor and an NMOS
gate capacitor. The capacitor was first written with its drain on the delayed node and its
gate on VSS, so the node had only the resistor's own capacitance and the clear came some
4 ns after EN fell: a high pulse in progress ended after 29.4% of a period (power-down bench,
tt, schematic). With the gate on the delayed node the pulse ends on time (48.9%), and the
shortest pulse is 47.2% at tt.

**The clock's first pulse after a restart read about 1% of a period.** With CLK started by the
flag, the power-down bench read pulses of 0.9 to 1.8% as CLK restarted at tt and ff_cold, each
at an edge of n3. The squarer alone, driven at 0.6 V with OSC_OK stepped at 13 phases, showed
them with gear at 1 ns steps at ff_cold and never at 0.02 ns steps or with gear at 1 ns and
reltol=1e-4: the enable latch, which holds its state with nothing moving, was carried to its
other state between two long steps. The bench now runs gear with reltol=1e-4. Two changes made
while this was unexplained were kept for their own reasons: the clear resets the two latches
rather than the output gate, and it lets go as soon as the enable rises, so it never holds
the master against a new enable.

Layout
------

Each entry is a failure met while drawing, found by signoff's DRC and LVS of the built cell
unless said otherwise.

Drawing the remaining cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~

**The drawn detector raised the flag by 12 mV.** With the peak detector drawn, the flag rose at
189.0 mV at ss_hot, code 16, against 176.8 mV with its schematic, and the detector's own
threshold read 5 to 8 mV higher at every corner. Its follower gate node carried 27.8 fF of
wiring, and the first cut's 0.25 pF input capacitor had its bottom plate, with the larger
parasitic, on that node, so the swing at the gates fell by some 19%. The capacitor is now 0.35
pF with its bottom plate on XI (0.47 pF moved the fall at ff_cold down to 107.2 mV), and the
offset resistor 383 um instead of 371, which centres the band: rise 188.0 mV at ss_hot, fall
115.1 mV at ff_cold (flag bench, one code each, all six cells drawn).

**The comparator's row first asked for 5 mV of hysteresis.** The comparator alone, with PEAK
ramped at 0.01 mV/us through REF, gives 1.0 to 1.1 mV on the schematic and 1.56 to 1.78 mV
drawn. The flag's wider band on the flag bench comes from the detector's and the comparator's
lag on 5 mV/us ramps. A cross-coupled load of 1.175 times the diode gave 10 to 11.5 mV, but the
flag then rose at 197.4 mV at ss_hot and fell at 108.8 mV at ff_cold on the first drawn
detector, so the load stays at 1.05 and the row asks for what the flag's noise needs, 1 mV.

**The benches read the amplifier's devices by name.** negres took gm and the drain current, and
the model's code sweep the drain current, from @m.xcore.xamp.xm1. An extracted netlist
renumbers its devices, so every run with the drawn amplifier stopped on an unknown device. The
core now carries a 0 V source in series with the amplifier's drain, vprobe_amp, whose current
is the drain current, and negres reads gm from it at 16 MHz with XO held at AC ground through 1
F once a 1e15 ohm resistor is altered to 1 milliohm. On the schematic it reads 2.0231 mS, against
2.0247 mS from the amplifier's own bench.

**The planted faults of drawn cells stopped before their rows.** The faults that change the
amplifier's width, its feedback resistor's length and the squarer's footer patched the
schematic alone, so with the cells drawn signoff found the extraction no longer matched the
schematic and voided the row instead of failing it. Each patch now changes the schematic and
the layout script alike, and the fault rebuilds the layout (``make layout``), so LVS passes and
the row sees the wrong design.

**The drawn squarer drew 3.8 uA more.** The supply split at tt reads 10.48 uA for the drawn
squarer against 6.66 uA for its schematic: the channel style puts 20 to 32 fF of wiring on each
of its nets that switch at 16 MHz (n3 31.7 fF, clock_b 24.2, clock 21.0), about 130 fF more in
all. The supply at code 16 is then 334.0 uA at tt against the goal of 330 uA. The squarer's own
bench at 0.3 V reads 11.27 uA drawn against 7.43 uA on the schematic. Its first stage and
replica at 8 um instead of 4 saved 2.0 uA at tt on the schematic, but moved the duty at ss_cold
to 54.6% against 55%, and were not kept. At 6 um they saved 1.34 uA with 53.1% at ss_cold,
short of the 4 uA needed. Cutting the comparator's bias branch from 2 to 0.5 uA (its VBN copy
16 um long, its diode a quarter of the tail's width) saved 2.1 uA at ss_hot, but left 0.04 mV
of hysteresis there and no thresholds at the other corners, so the tail's mirror needs its own
design before such a cut. Each was run on the cell's own bench with its schematic. The row
stays open until the squarer's fast nets are shortened in its layout.

DAC
~~~

**Far fingers out of reach of a tap.** A first trial of three fingers with one substrate tap
at its end failed Magic's LU.2 (n-diffusion within 15 um of a p-tap) for the far fingers.
The array has a tap column in the gap between every pair of columns, so no finger is more than
5.2 um from a tap.

**Mirrored rows on two pitches.** The first array had a tap strip under every VSS line, so
the diffusions of a row pair sharing gate contacts were 1.05 um apart and those across a tap
1.21 um apart. The row positions were then not symmetric about the centre row, and the group
centroids, computed from the drawn row positions, differed by up to 0.03 um in y. No check
flags this.

**Contacts that half overlap.** Spreading the shared gate contacts 0.16 um apart to even out
the pitch failed DRC. Each finger cell carries its own contact cuts, and the offset cuts merged
in the flattened GDS into 11550 cuts longer than 0.17 um (KLayout ct.1_b). Contacts shared
between two cells must coincide exactly or be spaced apart. The taps were moved instead into
the gaps between the columns, which leaves only a metal 1 line between row pairs and gives the
same 1.05 um pitch on both sides. The centroids now agree exactly.

**VSS line too close to the last gate via.** The top active row has no partner, and the VSS
line above it was 0.125 um from the metal 1 pad of its RGATE via (met1.2). The line was moved
up by 35 nm.

**code_b shorted to the switch drive.** LVS found code_b and on merged in every bit. The via
that takes code_b onto the drive inverter's gate link sat 0.22 um from that inverter's own
output link on metal 2. The via now sits 0.3 um to the right on a metal 1 stub.

**Inverters against the well ring and the gate risers.** The first inverter's p-diffusion was
0.15 um from the n-well tap ring (difftap.3), and its output riser was 0.065 um from the
reference switch's gate riser on metal 3 (met3.2). The inverters are now on a 3.6 um pitch
starting 1.8 um inside the ring, and every output riser clears the reference and base gate
risers by at least 0.3 um.

**Notches beside a via pad.** A 0.23 um metal 1 stub under a 0.26 um via pad left 5 nm
slivers beside the gate link (40 met1.2 marks in Magic). The stub is drawn at the pad's height.

Mirror
~~~~~~

**M5 and M6 broke the tap distance rule.** Drawn as the schematic's eight fingers of 32 and
37 um, the middle of each finger lay more than 15 um from the guard ring's N-tap, and
Magic's full rules gave ten LU.3 errors. Each device is now two instances of eight fingers
(16 and 18.5 um), placed cross-coupled over two rows, and the schematic gives them nf=16 with
the same total widths.

**A well corner without a tap.** One N-well rectangle over all four PMOS rows, whose right
ends differ by up to 25 um, gave one nwell.4 error (a well without a metal-connected N-tap)
in the empty top-right corner. Each PMOS row now gets its own well rectangle, 1 um past its
devices, and the rectangles join at the row gaps.

**Coordinates set in lambda.** Without ``units internal`` the box coordinates that the
script sets were taken in lambda, not in the 5 nm internal units that ``box values`` returns,
which scaled every wire against the generated devices. The script sets the units first.

**Vertical wire slots ran out.** The metal3 wires from each strap to the channel were first
given the leftmost free slot in drawing order, and the upper PMOS rows found none left over
their narrow devices. Every wire is now placed after the whole floorplan is known, the
narrowest spans first, each at the free slot nearest the middle of its span.

**The extracted netlists were slow to simulate.** Magic extracts every finger as its own
device, so the drawn mirror has 240 devices against 29 in the schematic and the DAC 591 against
47. One typical run of the mirror bench took 35 s of CPU against 9.4 s, the benches of the
whole oscillator ran four to five times longer, and the flag bench at ff_cold stopped at its
20 minute limit. The models configuration now simulates the extracted netlists with their
parallel fingers merged into one device each (nf set, areas summed, every capacitor kept,
dummies left out; see the layout document), which give the same figures to four digits in
about the schematic's time.

Benches
-------

**Vectors made after an analysis vanish at the next one.** Every op or tran in a control loop
opens a new plot. Results are kept in ngspice variables, and figures are echoed from them.

**compose joins negative values into one sum.** ``compose v values -20 -21`` gives one
element of -41. Vectors are filled element by element instead.

**The transient's own operating point left the kick current out of the crystal's inductor.**
The osc bench runs an explicit op before its transient.

**Finger instances slowed every deck.** With each finger of the DAC its own instance (374
devices), the dnl bench took about 8 s of CPU against about 2 s for the first-cut DAC. Each leg
is now one instance with nf set to its finger count (47 devices), which LVS merges with the
drawn fingers, and the bench takes under 3 s.

**An ideal reference current with no supply under it.** During the supply ramp, 10 uA into
IREF drove the node above the rails and the transient stopped at 2 us. The start-up bench's
reference now gives way within about 50 mV of the ramped supply, as a real current source
does, so that it can also ramp with the supply. The bench uses gear integration for the
DAC's floating switch nodes.

**The model's drain current is not the terminal current under large swing.** In the df
bench the amplifier's @m[id] averaged 170 uA while a series probe read 119.7 uA, equal to the
mirror's output. The amplifier's mean is taken from the current balance at XO.

**The df bench's quadrature figure read 16.8 at the steady step.** It was the quadrature power
left after the secant steps divided by the drive's real power, and the drive's real power
passes through zero at the steady amplitude, which is where the bench looks. The absolute
quadrature there was 0.3 uW, under 1% of the 41 uW in the ESR. The figure is now taken against
the power in the 60 ohm ESR.

**The df and flag benches held XI with an ideal buffer.** XI rode on a buffered 1 us average
of XO, so every figure passed with the feedback resistor open or misplaced. XI is now driven
through a real source impedance and a DC block, its DC comes from Rf alone, and the figures
are void unless XI's DC is within 2 mV (df) or 3 mV (flag) of XO's. A stand-in core with Rf
open prints no figure in either bench.

**A large coupling capacitor holds XI's DC for hundreds of microseconds.** At the steady
amplitude XO bottoms near 0 V and the amplifier spends part of each cycle in triode, so its DC
gain from XI to XO is about 0.8 (tt, 0.65 V), not the small-signal hundred. Driven from 10 ohm
through 1 nF, XI's DC settled with 270 us at tt. The df source is now 50 ohm with 4.7 pF in
series with the 21 uH that resonates it at 16 MHz, and the crystal branch's blocking
capacitor is 4.7 pF instead of 10 pF, because a capacitor between the pins moves with both.
XI's DC then settles with 7 to 10 us, and 36 to 45 us pass from the operating point to 2 mV.
The bench runs one transient, stopped every 3 us to close the reactance and step the
amplitude, in place of 29 runs that each started from the operating point.

**Gmin stepping found a state without reference current.** With XI held by Rf alone, the
first Newton solve and dynamic gmin stepping fail at ff_cold, and true gmin stepping returns
IREF at 6 mV, from which the core starts up during the run. The df and flag benches use
source stepping (gminsteps=0), which reaches the powered-up state at all four corners. The flag
stand-in's hold node has 1 Gohm to VSS so that source stepping solves it too.

**The osc bench lost a clock pulse at ff_cold.** In a whole run of signoff/luano.toml with the
enable in place, the osc bench at ff_cold read 31 clock periods over 2.0015 us (15.49 MHz) and
voided its growth figure. Probed in the same deck, the squarer's master latch went from high to
low within one 1 ns step as n3 rose, with its transmission gates switching in the same step,
and the slave then held CLK off for one cycle. Nothing else moved: XI, OSC_OK and the enable
were steady. A latch node with only its gates' capacitance is held by its neighbours' coupling
within such a step, so each of the two latch nodes now has 20 fF of MIM to VSS. The same deck
then read 32 periods over 1.9385 us and 6.74% growth, and the power-down bench at ff_cold still
stops the clock within 0.80 cycles with no pulse under 49.8% (``signoff sim`` at ff_cold, one
run each).

**The start-up bench compared against a false operating point.** After the squarer's nfets went
to 0.18 um, the start-up bench at ss_hot voided its figure at code 16: the squarer's bias node
ended the 100 us run at its replica's trip point, 35 mV away from the operating point it was
compared with. That operating point, found by gmin stepping, had the first stage's output n1 at
VDD and its replica's bias at 0.699 V, although the two are one inverter with one input at DC.
Source stepping gives 0.7346 V for both, as gmin stepping does at codes 0 and 31. The bench now
checks that n1 is within 20 mV of bias and otherwise finds the point again by source stepping,
and the figure stands at 16.96 us (``signoff sim`` at ss_hot).

**The flag bench spent ten minutes at ff_cold.** The squarer's output stages use 0.15 um
nfets. At ff and -40 C, Newton fails a few times per clock edge, each time after a long step
has carried the squarer into its switching, and ngspice runs every failed solve to its floor
of 100 iterations before it cuts the step. The squarer alone takes 140,000 iterations over
10 us at ff_cold against 25,000 at tt, and 26,000 with 0.18 um nfets. Gear integration,
tighter or looser tolerances, gmin, itl4, KLU and a shorter maximum step did not help. The
bench bypassed devices whose terminals hold still, and when cold at high supply it sets
breakpoints 2 to 3.5 ns after each zero crossing of the source, where the squarer switches,
so that every edge is entered from a short step. The flag bench at ff_cold went from 587 s
to 169 s of CPU (signoff sim, that corner alone). The breakpoints double the cost at tt, so
they are off at the other corners; the df bench uses them 1 to 2.5 ns after its crossings.
The osc bench uses neither, because bypass moved its growth at ff_cold from 7.04 to 7.71%,
and its free-running phase gives breakpoints nothing to align to. Bypass has since been taken
out of the flag bench as well (see below).

**Bypass broke the flag bench's operating point.** In one of the 30 mismatch samples at ss_hot
(sample 11, code 31) the flag figures were void, with XI's DC 285 mV away from XO's after the
first hold. The operating point that the bench checks (source stepping, XI within 10 mV of XO)
was good, but the transient computes its own, and under device bypass its source stepping
failed. ngspice then fell back to a 10 us transient for the operating point, which started the
run with XO at VDD and XI at 0.51 V. XI charges through Rf into its 112 pF, XO left VDD only
after 15 us, and XI - XO was still 285 mV at the end of the hold. Neither the cells nor the
sample are at fault: without bypass both operating points agree. With the larger detector the same fallback at ff_cold did not end
within 20 minutes. Bypass is off, which makes the bench about a third slower (ff_cold,
code 31, 73 s against 55 s of CPU with the first-cut detector).

**XI's bias lags the flag ramps.** Between 100 and 200 mV the amplifier's DC gain is near 85,
so XI - XO is 85 times XI's own error: it reached 170 mV on the 5 mV/us ramps and 60 mV at the
end of the 200 mV hold (tt). The DC check is made at the end of the first hold, which is now
17 us long, because at code 0 XI - XO rings down slowest (-5.2 mV at 13 us and -1.5 mV at
17 us, ss_hot).

**Fundamentals on the flag bench's 2 ns grid read 0.3% low.** The grid interpolates between
time points about 2 ns apart, which shortens the fundamental of a 16 MHz sine by
sinc^2(wh/2). A threshold is read as the source's set amplitude times the ratio of XI's
fundamental to the source's over the same microsecond, which cancels the loss. A 4 ns maximum
step halved the cost at tt but made the stand-in's ideal detector miss crests and read the
fall 9.6 mV high, so the 2 ns step stays.

**The df bench's duty of 50.9% at tt was read 3 us after the ramp-in.** Later windows of the
same run read 50.05 to 50.6%, because counting 1 ns samples resolves about 0.4%. The bench
now reads duty after XI's DC has settled.

**Operating points at full supply went wrong with the extracted cells.** With the drawn
mirror and DAC in place, gmin stepping ends in a false state at ff_cold (the reference node at
6 mV, XI at 0.95 V against 0.71 V), and source stepping, which the df and flag benches had
used to avoid it, fails at ss_cold, where the simulator's own fallback then ran past the df
bench's 20 minute limit. At the crossing ff, 85 C, 1.98 V, code 0, source stepping returned
XI at -0.43 V with XO at VDD. The df bench now starts from a supply ramp with the drive from
10 us. The flag bench, whose stand-in detector keeps the ramp's step for tens of microseconds,
checks a trial point from gmin stepping (reference above 0.3 V, XI within 10 mV of XO) at each
code and takes source stepping only where the trial is false.

**The df bench read the duty 1.5% low with the gated clock output.** With the squarer's
output inverter replaced by the enable gate, the duty read 48.6 to 48.8% at tt, where runs at
0.1 ns steps read 50.2%. The crossings are interpolated between the simulator's own time
points, and at the default truncation tolerance a clock edge can fall inside one 1 ns step
whose end points do not show where it crossed; device bypass on or off made no difference.
With trtol=1 the bench reads 50.3% for about twice the run time.

**The df bench's load capacitance read 0.4% high on a known network.** On the stand-in with
a tanh transconductance the branch closed at 1102.3 ohm where the two-node network has
1106.9 ohm. Trapezoidal steps of h make every reactive element look tan(w h/2)/(w h/2) times
larger (1.00084 at 1 ns), which the closed branch carries twice. The bench now takes the
branch's reactance as k^2 w L - 1/(w C) and reads 8.980 pF against 8.986 pF.

**The first early stop of the df bench ended good runs.** The df bench stops when XI's DC has
not come near XO's, as with an open feedback resistor. A plain bound of 200 mV at segment 8
also stopped the stand-in with a 2 Mohm feedback resistor, whose DC was still 278 mV away but
closing by 14% a segment. The stop now also needs the gap to close by under 3% a segment; with
the resistor left out of the project's own amplifier the gap holds at 537 mV.

Crossing runs
-------------

**Mirror at ff, 85 C, 1.6 V.** With the input node 0.15 V below VDD and a low VSG on M1 at code
0, Ms1 had only 0.14 V of VSD, and the gain error was 2.0% at code 0 (0.28% from code 16 up).
The rebuilt mirror reads 0.18% there (entries above), and the case is a row of its own.

Trim logic
----------

**The boost's registers ran the hold repair out of buffers.** With the start-up boost the block
grew from 33 to 59 registers, and the flow stopped at clock tree synthesis with RSZ-0060
(maximum buffer count reached) after 116 hold buffers, hold still 0.23 ns short. Every
register-to-register path at the fast corner was short of the 0.25 ns clock uncertainty and the
0.1 ns repair margin, since a flop's clock-to-output delay there is about 0.19 ns, so the
repair needed a buffer at almost every register. Comparing HOLD with an up-counter instead of
loading it into a down-counter, and taking TEST and the zero test of HOLD into the boost
through registers of their own (61 registers in all), cut the pin-fed endpoints but still
stopped at 106 buffers. The repair's own margin (HOLD_SLACK_MARGIN) was then set to 0, with
the 0.25 ns clock uncertainty kept for setup and hold and a minimum delay of -0.25 ns at every
tester pin for its edge placement, so no check was eased. The routed block then needed 82 hold
buffers and closed with 0.029 ns of hold slack at the fast corner.

**A START with EN low left the last result on DONE.** The search took START only while the
synchronised EN was high, so a START with the oscillator off, or in the cycles before EN was
synchronised, was dropped with DONE and FAIL still showing the previous search, and a search
cut off by EN left DONE and FAIL low for good. A START with TEST high now clears DONE and
FAIL, and with the synchronised EN low the search ends on that edge with both high. EN falling
during a search also ends it with both high and CODE held.

**Short EN pulses counted as failed hand-overs.** EN was sampled by two plain flops, so a low
pulse between two TCLK edges was missed while the flag it dropped was seen, and three such
pulses locked CODE at 31. The re-arm count was cleared only with EN, and a LOAD in the locked
state did not reach CODE. EN low now clears a first flop at once, ahead of two plain
synchroniser stages, so every pulse is an EN cycle (one cycle more from EN rising to BOOST).
A LOAD now clears the count and leaves the lock through a boost. A count that also cleared
after 65536 cycles of steady flag following a hand-over was tried and removed, because a code
whose flag falls later than that after each hand-over then alternated with code 31 for ever.

**The SDC found two first stages on EN.** Yosys ties enable_catch's input high through a
conb cell named after the flop, and the SDC's search for ``enable_catch*`` matched both in the
final database, so the timing script stopped. The search now looks at registers only.

Model
-----

**XO held to a sinusoid read the steady amplitude 18% low.** With the reverse charge at the
drain and XO in antiphase with XI at the network's own ratio, the model settled at 0.52 V
against the df bench's 0.637 V at tt, and its Newton iteration on the ratio diverged above
0.55 V. In the df run XO sits within 25 mV of VSS for about a third of each cycle, with its
second and third harmonics at 34 and 50 mV, so a sinusoid at XO swings far too deep into the
triode region. XO is now solved over one cycle with its own capacitance taking the harmonics,
which reads 0.637 V.

**The small-signal fit's theta does not reach milliamperes.** Fitted from 15 to 240 uA, the
saturation current it gives at a gate of 1.3 V was 22% high at ss_cold, and the amplitude
read 2.4% high there. The drain model now has its own Is, n and Vt, fitted to the triode grid
and to the gm run together, which holds gm at mid code within 0.5% of the small-signal fit at
every corner.

**A start at XO's lowest point threw Newton off.** Started at wt = 0, where XO rests on the
triode region, a poor first guess drove the drain hard into reverse conduction, and the
trapezoidal steps rang on that stiff node up to hundreds of volts. The cycle now starts at
wt = pi, where the amplifier is off, no pass moves the bias or XO by more than a tenth of the
amplitude, and a pass that leaves a larger misfit goes back along its step by halves.

**The trapezoidal cycle read gm 0.1% low at small amplitude.** Its discrete derivative of a
sinusoid is w tan(pi/n)/(pi/n), 0.08% above w at 64 steps, and that error in the capacitive
current landed on the fundamental of the drain current. The network terms of XO's own
capacitance use the same discrete frequency, and the table then met the small-signal gm within
0.003% at 1 mV.

**Filling the table cost a minute in Icarus.** The steady amplitude of every code took 57 s
with 96 points from 1 mV, because the bisection first asked for R at 100 V and so filled the
whole table. The table now starts at 16 mV (below it the a^2 join is within 0.1 ohm), is
filled only up to the first point where R is down to the ESR, and takes 48 steps a cycle
(0.1% of amplitude from 64 steps), so every code's steady amplitude takes 17 s.
