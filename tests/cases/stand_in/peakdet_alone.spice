* stand-in detector for the peakdet bench: xi ac-coupled to a gate node biased at 0.5 v, an
* ideal peak follower on it (12 ps attack, 2 na droop on 1.2 pf, 0.1 mv a cycle), and ref held at
* 0.5 v plus thr, so peak reaches ref where xi's amplitude is thr. vdd draws 1.8 ua through a
* resistor, and vbn and en are loads only
.subckt peakdet VDD VSS XI VBN PEAK REF EN
cc XI g 10p
rg g mid 1meg
vmid mid VSS 0.5
bpeak VSS PEAK i = 100m*max(v(g) - v(PEAK), 0)
idroop PEAK VSS 2n
rdroop PEAK mid 1g
cpeak PEAK VSS 1p
vref refset VSS {0.5 + thr}
rref refset REF 1k
rsupply VDD VSS 1meg
rvbn VBN VSS 1g
ren EN VSS 1g
.ends
