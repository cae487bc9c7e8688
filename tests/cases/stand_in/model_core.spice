* stand-in core for the model bench's admittance run and code sweep: linear at 16 mhz, with
* xi_c and xi_g at xi, xo_c and xo_g at xo, x_c and rf between them, and a transconductance
* of gm_base + code x gm_step from xi into xo around a bias of 100 uA at 0.6 V. iref rests
* at iref_ohm x 10 uA; the amplifier's current passes vprobe_amp, as in the core
.subckt luano_core VDD VSS IREF XI XO CLK OSC_OK CODE0 CODE1 CODE2 CODE3 CODE4 EN
rref IREF VSS {iref_ohm}
bcode code VSS v = (v(CODE0) > 0.9) + 2*(v(CODE1) > 0.9) + 4*(v(CODE2) > 0.9) + 8*(v(CODE3) > 0.9) + 16*(v(CODE4) > 0.9)
vmid mid VSS 0.6
ibias VDD XO 100u
vprobe_amp XO amp_drain 0
bamp amp_drain VSS i = 100u + ({gm_base} + {gm_step}*v(code))*(v(XI) - 0.6)
rf XI XO {rf}
cxi XI VSS {xi_c}
rxi XI mid {1/xi_g}
cxo XO VSS {xo_c}
rxo XO mid {1/xo_g}
cx XI XO {x_c}
rclk CLK VSS 1meg
rok OSC_OK VSS 1meg
.ends
