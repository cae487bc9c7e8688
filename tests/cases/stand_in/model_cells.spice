* stand-in leaf cells for the model bench's block runs: the dac sinks 20 uA + code x lsb_a,
* the mirror copies it with a gain of 1 + mirror_error, and the amplifier is the kit's nfet
* with an ideal feedback resistor. iref rests at iref_ohm x 10 uA
.subckt dac VDD VSS IREF RGATE VBN IIN CODE0 CODE1 CODE2 CODE3 CODE4 EN
rref IREF VSS {iref_ohm}
rvbn VBN VSS 1meg
bcode code VSS v = (v(CODE0) > 0.9) + 2*(v(CODE1) > 0.9) + 4*(v(CODE2) > 0.9) + 8*(v(CODE3) > 0.9) + 16*(v(CODE4) > 0.9)
bsink IIN VSS i = 20u + {lsb_a}*v(code)
.ends

.subckt lvmirror VDD VSS IIN IOUT VBN LGA LGB LVA LVB LCA LCB EN
vin VDD IIN 0
bout VDD IOUT i = i(vin)*(1 + {mirror_error})
rlg LGA LGB 1
rlv LVA LVB 1
rlc LCA LCB 1
rload LGB VSS 1meg
.ends

.subckt amp XI XO VSS
xm1 XO XI VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=12 ad=8.7 as=10.15 pd=13.5 ps=18.8
rf XI XO {rf}
.ends
