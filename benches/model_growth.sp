model bench: the whole oscillator with the bench crystal, code 16, kicked to about 5 mV
.include top/luano_core.spice

vdd vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 10u
rref refsupply iref 100meg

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

* crystal: 60 ohm, 16.5 mh, 6 ff, c0 3 pf
rm xo m1 60
lm m1 m2 16.5m
cm m2 xi 6f
cc0 xo xi 3p

* load capacitors with pins, clock and flag loads
cxi xi 0 12p
cxo xo 0 12p
cclk clk 0 50f
cok osc_ok 0 10f

* the operating point puts 9 ua in lm, and the source then lets go of it, so the motional
* arm starts near 5 mv of xi amplitude
ikick m1 m2 pwl(0 9u 1n 0)

.save v(xi) v(xo) v(iref)

.control
set num_threads=1
let vddv = @vdd[dc]

* the operating point must have the reference live and xi's dc at xo's, as rf sets it
op
let dc_mv = 1000*(v(xi) - v(xo))
let op_good = (abs(dc_mv) lt 5)*(v(iref) gt 0.3)*(v(iref) lt vddv - 0.1)
set op_good = $&op_good
echo "growth_xi_xo_dc_mv = $&dc_mv"
echo "growth_operating_point_good = $op_good"
if $op_good = 0
  quit
end
tran 0.25n 14u 0 0.25n

* xi's fundamental over 16 cycles at 3 to 4 us and at 13 to 14 us, once the kick's fast
* modes have died away
linearize v(xi)
let w = 2*pi*16e6
let t = time[12000,15999]
let x = v(xi)[12000,15999]
let early = 2*sqrt(mean(x*sin(w*t))^2 + mean(x*cos(w*t))^2)
let early_t = mean(t)
let t = time[52000,55999]
let x = v(xi)[52000,55999]
let late = 2*sqrt(mean(x*sin(w*t))^2 + mean(x*cos(w*t))^2)
let late_t = mean(t)
echo "growth_early_v = $&early"
echo "growth_late_v = $&late"
echo "growth_early_s = $&early_t"
echo "growth_late_s = $&late_t"
.endc
.end
