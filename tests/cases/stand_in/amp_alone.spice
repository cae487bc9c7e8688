* stand-in amplifier for the amp bench: an ideal transconductance gm from xi to xo about the
* gate level vgate, the feedback resistor rfeed, cgd from xi to xo and cgs from xi to vss. xi
* leaks 1 tohm to vss and xo is clamped at 1.8 v, so that the dc stays defined when rfeed is
* left open
.subckt amp XI XO VSS
bamp XO VSS i = {gm}*(v(XI) - {vgate})
bclamp XO VSS i = 1m*max(v(XO) - 1.8, 0)
rf XI XO {rfeed}
rleak XI VSS 1e12
cgd XI XO {cgd}
cgs XI VSS {cgs}
.ends
