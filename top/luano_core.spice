* luano-pierce core: the leaf cells joined, with estimated wire loads between them
.subckt luano_core VDD VSS IREF XI XO CLK OSC_OK CODE0 CODE1 CODE2 CODE3 CODE4 EN

* loop-break pairs joined here, so a probe can open them without editing the cell
xdac VDD VSS IREF IREF vbn iin CODE0 CODE1 CODE2 CODE3 CODE4 EN dac
xmirror VDD VSS iin XO vbn gate_line gate_line cascode_bias cascode_bias cascode_gate cascode_gate EN lvmirror

* the amplifier's drain current, read by the benches through this source
vprobe_amp XO amp_drain 0
xamp XI amp_drain VSS amp
xpeak VDD VSS XI vbn peak ref EN peakdet
xcomp VDD VSS peak ref vbn OSC_OK EN comparator
xsquare VDD VSS XI CLK EN OSC_OK squarer

* wire loads between the drawn cells, estimated from their sizes until the assembled core is
* extracted: xi runs some 200 um from the amplifier to the detector and the squarer, xo some
* 150 um to the mirror's output, at about 0.2 fF/um on metal2 with its neighbours, so 80 fF
* each is kept as an upper estimate; each cell's own wiring is in its extracted netlist
cwire_iin iin VSS 50f
cwire_vbn vbn VSS 100f
cwire_xi XI VSS 80f
cwire_xo XO VSS 80f
cwire_peak peak VSS 20f
cwire_ref ref VSS 20f

.ends
