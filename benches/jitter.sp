clock jitter estimate from .noise: squarer input noise over the xi slew, code 16
.include top/luano_core.spice

vdd vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg

* code 16 through 1k
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 {vdd}
rc0 c0 code0 1k
rc1 c1 code1 1k
rc2 c2 code2 1k
rc3 c3 code3 1k
rc4 c4 code4 1k

* enable high through 1k
ven enable 0 {vdd}
ren enable en 1k

xcore vdd 0 iref xi xo clk osc_ok code0 code1 code2 code3 code4 en luano_core

* the network of the negres bench: motional arm removed, c0 and the loads kept, so the
* crystal's resonance does not fold the loop's gain into the noise
cxi xi 0 12p
cxo xo 0 12p
cc0 xo xi 3p
cclk clk 0 50f
cok osc_ok 0 10f

* 1 a ac into xi for the gain from xi to the first stage
iprobe 0 xi dc 0 ac 1

.control
set num_threads=1

* gain from xi to the first inverter's output at 16 mhz, at its trip point
ac lin 1 16meg 16meg
let gain = abs(v(xcore.xsquare.n1)/v(xi))
set gain = $&gain

* noise of every device of the core at the first stage's output, 100 khz to 2 ghz; the
* coupling's high-pass is near 0.35 mhz, and the first stage rolls off well below 2 ghz
noise v(xcore.xsquare.n1) iprobe dec 20 100k 2g
setplot noise2
set vn_out = $&onoise_total
setplot const

* referred to xi through the 16 mhz gain, and over the slew of a sine at xi's zero crossing
let vn_xi = $vn_out/$gain
let slew_per_volt = 2*pi*16e6
let jitter_ps_0v3 = 1e12*vn_xi/(slew_per_volt*0.3)
let vn_xi_uv = vn_xi*1e6
let vn_out_uv = $vn_out*1e6
echo "first_stage_gain = $gain"
echo "noise_first_stage_uv = $&vn_out_uv"
echo "noise_at_xi_uv = $&vn_xi_uv"
echo "jitter_ps_at_0v3 = $&jitter_ps_0v3"
.endc
.end
