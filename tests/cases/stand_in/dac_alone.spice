* stand-in dac for the dac bench: it sinks (20 uA + code x 6.4516 uA) x v(IIN)/(vdd - 0.15),
* plus step_size lsb from code step_code up, so a wrong IIN level scales every figure;
* zero_code gives no current at all
.subckt dac VDD VSS IREF RGATE VBN IIN CODE0 CODE1 CODE2 CODE3 CODE4 EN
xref IREF RGATE VSS VSS sky130_fd_pr__nfet_01v8 w=3.1 l=4 ad=0.9 as=0.9 pd=6.78 ps=6.78
rvbn VBN VSS 1meg
bcode code VSS v = (v(CODE0) > 0.9) + 2*(v(CODE1) > 0.9) + 4*(v(CODE2) > 0.9) + 8*(v(CODE3) > 0.9) + 16*(v(CODE4) > 0.9)
bsink IIN VSS i = (abs(v(code) - {zero_code}) > 0.5)*(20u + 6.4516u*(v(code) + {step_size}*(v(code) > {step_code} - 0.5)))*v(IIN)/({vdd} - 0.15)
.ends
