* stand-in cells for the loop bench: the gate loop is gm1 zn gm2 (zd || zr), 60 db at dc for
* gate_gm2 = 11 ua/v,
* poles at 10 khz and 10 mhz; the bias and cgate loops are flat gains of bias_gain and
* cgate_gain. the dac's reference loop from RGATE to IREF has the same form, with
* reference_gm2 in place of gate_gm2 and its second pole set by reference_cap on 90.9 kohm
.subckt dac VDD VSS IREF RGATE VBN IIN CODE0 CODE1 CODE2 CODE3 CODE4 EN
rr RGATE VSS 1meg
g1 n VSS RGATE VSS 1m
rn n VSS 1meg
cn n VSS 15.9p
g2 VSS IREF n VSS {reference_gm2}
rd IREF VSS 100k
cd IREF VSS {reference_cap}
rvbn VBN VSS 100k
iin IIN VSS 100u
.ends

.subckt lvmirror VDD VSS IIN IOUT VBN LGA LGB LVA LVB LCA LCB EN
vin VDD IIN 0
iout VDD IOUT 100u
rr LGB VSS 100k
cr LGB VSS 0.1p
g1 n VSS LGB VSS 1m
rn n VSS 1meg
cn n VSS 15.9p
g2 VSS LGA n VSS {gate_gm2}
rd LGA VSS 1meg
cd LGA VSS 0.075p
rvb LVB VSS 100k
gv VSS LVA LVB VSS {bias_gain/990}
rva LVA VSS 1k
rcb LCB VSS 100k
gc VSS LCA LCB VSS {cgate_gain/990}
rca LCA VSS 1k
.ends

.subckt amp XI XO VSS
rf XI XO 1meg
rl XO VSS 10k
.ends
