whole oscillator with the bench crystal, code 16, started just below and just above its steady amplitude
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

* the operating point puts the kick current in lm, and the source then lets go of it, so the
* motional arm starts near 0.56 v of xi amplitude per ma
ikick m1 m2 pwl(0 1.05m 1n 0)

.save v(xi)

.control
set num_threads=1

* two runs of 960 cycles, from 1.05 ma and from 1.25 ma in lm. the envelope's time constant
* near the steady amplitude is some 400 us, too long to wait out, so each run gives r(a) from
* its growth rate, r = esr + 2 lm ln(a2/a1)/(t2 - t1), between the fundamentals over 16 cycles
* at 20 us (once xi's dc has followed the kick) and at 60 us, and the steady amplitude lies
* where r(a) crosses the 60 ohm esr between the two runs
let lm = 16.5e-3
let w = 2*pi*16e6
set kicks = ( 1.05m 1.25m )
set run = 0
foreach kick $kicks
  alter @ikick[pwl] = [ 0 $kick 1n 0 ]
  op
  tran 0.5n 60u 0 1n
  linearize v(xi)
  let t = time[38000,39999]
  let x = v(xi)[38000,39999]
  let a1 = 2*sqrt(mean(x*sin(w*t))^2 + mean(x*cos(w*t))^2)
  let t = time[118000,119999]
  let x = v(xi)[118000,119999]
  let a2 = 2*sqrt(mean(x*sin(w*t))^2 + mean(x*cos(w*t))^2)
  let amean = sqrt(a1*a2)
  let r = 60 + 2*lm*ln(a2/a1)/40u
  set a_$run = $&amean
  set r_$run = $&r
  echo "amplitude_v_run$run = $&amean"
  echo "r_ohm_run$run = $&r"
  destroy all
  let nrun = $run + 1
  set run = $&nrun
end

* void unless the two runs lie on either side of the crossing
let ra = $r_0
let rb = $r_1
if (ra - 60)*(rb - 60) < 0
  let asettled = $a_0 + ($a_1 - $a_0)*(60 - ra)/(rb - ra)
  echo "amplitude_settled_v = $&asettled"
end
.endc
.end
