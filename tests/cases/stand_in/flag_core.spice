* stand-in core for the flag bench: xo sits at vdd/2, xi is ac-coupled into an ideal peak
* detector (1 ns attack, 20 mv/us droop, so 1.25 mv a cycle), and osc_ok is a schmitt
* trigger on the peak. its thresholds in volts are rise0 and fall0 at code 0, rise16 and
* fall16 at code 16, rise31 and fall31 at code 31 (codes read from code4 and code0). the
* feedback resistor is rfeed, and xi leaks 1 tohm to vss. the hold node has 1 gohm to vss
* besides the droop source, so that its operating point is found by source stepping
.subckt luano_core VDD VSS IREF XI XO CLK OSC_OK CODE0 CODE1 CODE2 CODE3 CODE4 EN
rref IREF VSS 100k
rtop VDD XO 10k
rbot XO VSS 10k
rf XI XO {rfeed}
rleak XI VSS 1e12
rclk CLK VSS 1k
cc XI g 10p
rg g VSS 1meg
bpeak VSS peak i = 1m*max(v(g) - v(peak), 0)
idroop peak VSS 20n
rdroop peak VSS 1g
cpeak peak VSS 1p
bsel sel VSS v = (v(CODE0) > 0.9) ? 31 : ((v(CODE4) > 0.9) ? 16 : 0)
bref ref VSS v = (v(sel) > 20) ? {rise31} : ((v(sel) > 8) ? {rise16} : {rise0})
bfall reffall VSS v = (v(sel) > 20) ? {fall31} : ((v(sel) > 8) ? {fall16} : {fall0})
bok okraw VSS v = {vdd}*(v(peak) > ((v(OSC_OK) > {vdd}/2) ? v(reffall) : v(ref)))
rok okraw OSC_OK 1k
cok OSC_OK VSS 1p
.ends
