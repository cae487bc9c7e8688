* stand-in core for the negres, df and osc benches: the amplifier is an ideal
* transconductance from xi to xo, i = isat tanh(gm (v(xi) - 0.7)/isat) around a bias of
* 150 uA, with no other loss; clk is xi against 0.7 V + clk_offset, osc_ok is flag_level.
* the feedback resistor is rfeed. xi leaks 1 tohm to vss and xo is clamped to the rails, so
* that the dc stays defined when rfeed is left open
.subckt luano_core VDD VSS IREF XI XO CLK OSC_OK CODE0 CODE1 CODE2 CODE3 CODE4 EN
rref IREF VSS 100k
ibias VDD XO 150u
rf XI XO {rfeed}
rleak XI VSS 1e12
bclamp XO VSS i = 1m*(max(v(XO) - v(VDD), 0) + min(v(XO), 0))
bamp XO VSS i = 150u + {isat}*tanh({gm}*(v(XI) - 0.7)/{isat})
bclk CLK VSS v = {vdd}*(v(XI) > 0.7 + {clk_offset})
bflag OSC_OK VSS v = {flag_level}
xamp XI XO VSS amp
.ends

* a dummy that carries the device name the negres bench probes
.subckt amp XI XO VSS
xm1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
