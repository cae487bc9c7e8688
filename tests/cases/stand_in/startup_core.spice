* stand-in core for the startup bench: every probed node follows the supply through 1 kohm
* and 1 pf, except gate_line, which follows half the supply with a time constant of tau0,
* tau16 or tau31 at codes 0, 16 and 31 (read from code0 and code4), and cascode_gate, which
* steps by late_step at 50 us at code late_code, after the operating point was taken
.subckt luano_core VDD VSS IREF XI XO CLK OSC_OK CODE0 CODE1 CODE2 CODE3 CODE4 EN
rref IREF VSS 100k
bsel sel VSS v = (v(CODE0) > v(VDD)/2) ? 31 : ((v(CODE4) > v(VDD)/2) ? 16 : 0)
btau tau VSS v = (v(sel) > 20) ? {tau31*1e6} : ((v(sel) > 8) ? {tau16*1e6} : {tau0*1e6})
cslow gate_line VSS 1p
bslow VSS gate_line i = 1p*(v(VDD)/2 - v(gate_line))/(v(tau)*1e-6)
blate cascode_gate VSS v = v(VDD)/2 + {late_step}*(time > 50u)*(abs(v(sel) - {late_code}) < 1)
xa VDD cascode_bias fast
xb VDD vbn fast
xc VDD iin fast
xd VDD XI fast
xe VDD XO fast
xf VDD peak fast
xg VDD ref fast
xdac VDD dac
xsquare VDD squarer
rclk CLK VSS 1k
rok OSC_OK VSS 1k
.ends
.subckt fast VDD OUT
r1 VDD OUT 1k
r2 OUT 0 1k
c1 OUT 0 1p
.ends
.subckt dac VDD
xv VDD vcas fast
.ends
.subckt squarer VDD
xv VDD bias fast
xn VDD n1 fast
.ends
