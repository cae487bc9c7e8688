* bench: mirror
* expect: vsd6_mv_code16 123 0.5
* expect: vsd2_mv_code31 200 0.5
* expect: vds1_minus_vds2_mv_code0 -15 0.5
* expect: vsd6_rule_weak_mv 51.77 0.05
* expect: gain_error_pct 0.2 0.005
* drain levels held by sources: d6 123 mv below vdd, x 200 mv below, iin 15 mv above x; the rule's
* weak-inversion value is -ut ln(1 - 0.8649) = 2.003 ut, 51.77 mv at 27 c
.param base_error=0.002 err_a=0 code_a=2 err_b=0 code_b=20 vout_at=1.2125
.param zero_code=-9 step_size=0 step_code=99
.subckt dac VDD VSS IREF RGATE VBN IIN CODE0 CODE1 CODE2 CODE3 CODE4 EN
rref IREF VBN 1
xref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3.1 l=4 ad=0.9 as=0.9 pd=6.78 ps=6.78
bcode code VSS v = (v(CODE0) > 0.9) + 2*(v(CODE1) > 0.9) + 4*(v(CODE2) > 0.9) + 8*(v(CODE3) > 0.9) + 16*(v(CODE4) > 0.9)
bsink IIN VSS i = (abs(v(code) - {zero_code}) > 0.5)*(20u + 6.4516u*(v(code) + {step_size}*(v(code) > {step_code} - 0.5)))
.ends
.subckt lvmirror VDD VSS IIN IOUT VBN LGA LGB LVA LVB LCA LCB EN
vin top IIN 0
vtop VDD top 0.185
bout VDD IOUT i = i(vin)*1.002
vx VDD x 0.2
vd6 VDD d6 0.123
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
