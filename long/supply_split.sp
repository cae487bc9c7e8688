supply current split by block at the steady amplitude, code 16: the cells joined as in the core, each on its own supply
vdd vdd 0 pwl(0 0 2u {vdd})
vrefsupply refsupply 0 pwl(0 0 2u {vdd})
iref refsupply iref pwl(0 0 2u 0 3u 10u)
rref refsupply iref 100meg

* one zero-volt source per block, so each block's mean current is read apart
vdac vdd vdd_dac 0
vmirror vdd vdd_mirror 0
vpeak vdd vdd_peak 0
vcomp vdd vdd_comp 0
vsquare vdd vdd_square 0

* code 16 and EN through 1k
vc4 c4 0 {vdd}
rc0 0 code0 1k
rc1 0 code1 1k
rc2 0 code2 1k
rc3 0 code3 1k
rc4 c4 code4 1k
ven enable 0 {vdd}
ren enable en 1k

* the core's joins and wire loads
xdac vdd_dac 0 iref iref vbn iin code0 code1 code2 code3 code4 en dac
xmirror vdd_mirror 0 iin_mirror xo_mirror vbn gate_line gate_line cascode_bias cascode_bias cascode_gate cascode_gate en lvmirror
xamp xi xo 0 amp

* the mirror's input and output currents, so its own bias is what is left
vinput iin_mirror iin 0
voutput xo_mirror xo 0
xpeak vdd_peak 0 xi vbn peak ref en peakdet
xcomp vdd_comp 0 peak ref vbn osc_ok en comparator
xsquare vdd_square 0 xi clk en osc_ok squarer
cwire_iin iin 0 50f
cwire_vbn vbn 0 100f
cwire_xi xi 0 80f
cwire_xo xo 0 80f
cwire_peak peak 0 20f
cwire_ref ref 0 20f

* xi driven at the amplitude where the df bench closes at tt (param amplitude), through the
* df bench's tuned source, with its crystal branch at xo closed at its inductance there
.param amplitude=0.637 branch=31.695u
bdrive sine 0 v = {amplitude}*min(max(time - 10u, 0)/1u, 1)*sin(2*pi*16e6*time)
rdrive sine drive1 50
ldrive drive1 drive2 21.053u
cdrive drive2 xi 4.7p
rb xo b1 60
lb b1 b2 {branch}
cb b2 xi 4.7p
cc0 xo xi 3p
cxi xi 0 12p
cxo xo 0 12p
cclk clk 0 50f
cok osc_ok 0 10f

.save i(vinput) i(voutput) i(vdac) i(vmirror) i(vpeak) i(vcomp) i(vsquare) i(vdd) i(vrefsupply) v(xi) v(xo)
.option bypass=1 trtol=1

.control
set num_threads=1
tran 1n 52u 0 1n
meas tran dac avg i(vdac) from=50u to=52u
meas tran input avg i(vinput) from=50u to=52u
meas tran output avg i(voutput) from=50u to=52u
meas tran mirror avg i(vmirror) from=50u to=52u
meas tran peak avg i(vpeak) from=50u to=52u
meas tran comp avg i(vcomp) from=50u to=52u
meas tran square avg i(vsquare) from=50u to=52u
meas tran total avg i(vdd) from=50u to=52u
meas tran reference avg i(vrefsupply) from=50u to=52u
meas tran xi_dc avg v(xi) from=50u to=52u
meas tran xo_dc avg v(xo) from=50u to=52u
let dac_ua = 1e6*dac
let mirror_ua = 1e6*mirror
let input_ua = 1e6*input
let output_ua = 1e6*output
let bias_ua = mirror_ua - input_ua - output_ua
let peak_ua = 1e6*peak
let comp_ua = 1e6*comp
let square_ua = 1e6*square
let total_ua = -1e6*total
let iref_ua = -1e6*reference
let dc_mv = 1000*(xi_dc - xo_dc)
echo "dac_ua = $&dac_ua"
echo "mirror_ua = $&mirror_ua"
echo "mirror_input_ua = $&input_ua"
echo "mirror_output_ua = $&output_ua"
echo "mirror_bias_ua = $&bias_ua"
echo "peakdet_ua = $&peak_ua"
echo "comparator_ua = $&comp_ua"
echo "squarer_ua = $&square_ua"
echo "total_ua = $&total_ua"
echo "iref_ua = $&iref_ua"
echo "xi_xo_dc_mv = $&dc_mv"
.endc
.end
