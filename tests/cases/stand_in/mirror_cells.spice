* stand-in dac and mirror for the mirror and dnl benches: the dac sinks 20 uA + code x 6.4516 uA
* (plus step_size lsb from code step_code up), and the mirror copies it with a gain error of
* base_error everywhere, err_a at code code_a and err_b at code code_b, both at the output level
* vout_at; zero_code gives no input current at all
.subckt dac VDD VSS IREF RGATE VBN IIN CODE0 CODE1 CODE2 CODE3 CODE4 EN
rref IREF VBN 1
xref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3.1 l=4 ad=0.9 as=0.9 pd=6.78 ps=6.78
bcode code VSS v = (v(CODE0) > 0.9) + 2*(v(CODE1) > 0.9) + 4*(v(CODE2) > 0.9) + 8*(v(CODE3) > 0.9) + 16*(v(CODE4) > 0.9)
bsink IIN VSS i = (abs(v(code) - {zero_code}) > 0.5)*(20u + 6.4516u*(v(code) + {step_size}*(v(code) > {step_code} - 0.5)))
.ends

.subckt lvmirror VDD VSS IIN IOUT VBN LGA LGB LVA LVB LCA LCB EN
vin VDD IIN 0
bcode code VSS v = (i(vin) - 20u)/6.4516u
bout VDD IOUT i = i(vin)*(1 + {base_error} + {err_a}*(abs(v(code) - {code_a}) < 0.5)*(abs(v(IOUT) - {vout_at}) < 0.01) + {err_b}*(abs(v(code) - {code_b}) < 0.5)*(abs(v(IOUT) - {vout_at}) < 0.01))
rx VDD x 1k
rd6 VDD d6 1k
rd4 VDD d4 1k
rsg sg VSS 1k
rs41 s41 VSS 1k
rb b VSS 1k
rs61 s61 VSS 1k
rnr nr VSS 1k
rlc LCA LCB 1
rcb LCB VSS 10k
rlg LGA LGB 1
rlv LVA LVB 1
.ends
