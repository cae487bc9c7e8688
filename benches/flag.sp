flag threshold: xi amplitude held at 100 mv and 200 mv and ramped between them, one code a run
.include top/luano_core.spice

vdd vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 10u
rref refsupply iref 100meg

* code pins through 1k, code 16 unless --at code=N; the rows run codes 0, 16 and 31, each in
* a run of its own
.param code=16
vc0 c0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vc4 c4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
rc0 c0 code0 1k
rc1 c1 code1 1k
rc2 c2 code2 1k
rc3 c3 code3 1k
rc4 c4 code4 1k

* enable high through 1k
ven enable 0 {vdd}
ren enable en 1k

xcore vdd 0 iref xi xo clk osc_ok code0 code1 code2 code3 code4 en luano_core

* the sine reaches xi from 10 ohm through 100 pf, so xi's dc is the core's own: the
* feedback resistor holds it at xo's. once the amplitude steps in, xi - xo rings down from
* some 400 mv in 5 to 16 us (slowest at code 0, ss_hot), so the first hold lasts 17 us; the
* bias then follows the ramps with a lag, and the later holds are not settled.
* the 100 pf and xi's own load divide the sine by some 13%, so the run stops at 0.5 us,
* halfway up the first ramp, and vscale raises the source by the gain measured there

* amplitude in volts: 100 mv held to 17 us, 5 mv/us up to 200 mv, held for 3 us,
* 5 mv/us down to 100 mv, held for 3 us. the ramp is 12 times slower than the hold
* capacitor's droop, so the peak lags by the detector's settling alone, which reads
* each threshold further out by about 8 mv at tt (the difference between runs at 5 and
* 10 mv/us)
vamp amp 0 pwl(0 0 1u 0.1 17u 0.1 37u 0.2 40u 0.2 60u 0.1 63u 0.1)
vscale scale 0 1
bdrive sine 0 v = v(amp)*v(scale)*sin(2*pi*16e6*time)
rdrive sine drive1 10
cdrive drive1 xi 100p

* load capacitors with pins; xo sees its load and the crystal's c0 to the driven xi
cxi xi 0 12p
cxo xo 0 12p
cc0 xo xi 3p
cclk clk 0 50f
cok osc_ok 0 10f

* at ff_cold the squarer's 0.15 um nfets make newton run to its limit of 100 iterations a
* few times per clock edge, each time after a long step has carried the squarer into its
* switching. when cold at high supply the run is given breakpoints 2 to 3.5 ns after each
* zero crossing of the source, where the squarer switches, so that it steps into every edge
* from a short step (they double the run's cost at the other corners, so they are left off
* there). device bypass is kept off although it saved a quarter of the run: under it source
* stepping failed in the transient's own operating point after the checked one had passed,
* and ngspice's fallback left xo at vdd
.option bypass=0
vedges edges 0 pulse(0 1 2n 0.5n 0.5n 0.5n 1)
redges edges 0 1k


.control
set num_threads=1
let vddv = @vdd[dc]
let half = vddv/2

* results live in variables, because every run opens a new plot
set rise_max = 0
set fall_min = 1000
set low_max = 0
set high_min = 1
set rose_all = 1
set fell_all = 1
set dc_worst = 0

* the run's code, read back from the code pins' sources for the figures' names
let code_run = floor((@vc0[dc] + 2*@vc1[dc] + 4*@vc2[dc] + 8*@vc3[dc] + 16*@vc4[dc])/vddv + 0.5)
set code_run = $&code_run

foreach code $code_run
  if $temp < 0
    if vddv > 1.9
      alter @vedges[pulse] = [ 0 1 2n 0.5n 0.5n 0.5n 31.25n ]
    end
  end
  * operating point: dynamic gmin stepping, and source stepping where that ends with the
  * reference off or xi away from xo (a false solution met at ff, -40 c, 1.98 v; source
  * stepping alone fails at ss, -40 c). the transient's own operating point then takes the
  * same path
  delete all
  save v(iref) v(xi) v(xo)
  option gminsteps=1
  op
  let op_good = (v(iref) gt 0.3)*(abs(v(xi) - v(xo)) lt 0.01)
  if op_good < 0.5
    option gminsteps=0
    op
    let op_good = (v(iref) gt 0.3)*(abs(v(xi) - v(xo)) lt 0.01)
  end
  set op_good = $&op_good
  echo "operating_point_good_code$code = $op_good"
  destroy all
  setplot const
  let opg = $op_good
  if opg < 0.5
    set rose_all = 0
    set fell_all = 0
    echo "code $code: operating point void, no transient run"
    continue
  end

  * the stop point below is cleared with the saves, so both are set for each run
  delete all
  save v(osc_ok) v(amp) v(sine) v(xi) v(xo) v(xcore.peak) v(xcore.ref)
  stop when time > 0.5u
  tran 2n 63u 0 2n
  set run = $curplot
  linearize v(xi) v(sine)
  let w = 2*pi*16e6
  let t = time[125,249]
  let x = v(xi)[125,249]
  let e = v(sine)[125,249]
  let gain = sqrt((mean(x*sin(w*t))^2 + mean(x*cos(w*t))^2)/(mean(e*sin(w*t))^2 + mean(e*cos(w*t))^2))
  let scale = 1/gain
  echo "xi_gain_code$code = $&gain"
  set scale = $&scale
  destroy $curplot
  setplot $run
  alter vscale dc = $scale
  delete all
  resume
  linearize v(osc_ok) v(amp) v(sine) v(xi) v(xo) v(xcore.peak) v(xcore.ref)

  * the grid is 2 ns, so sample k sits at k*2 ns
  let xi_dc = mean(v(xi)[19000,20000])
  let gap100 = 1000*mean(v(xcore.peak)[8000,8500] - v(xcore.ref)[8000,8500])
  let gap200 = 1000*mean(v(xcore.peak)[19500,20000] - v(xcore.ref)[19500,20000])
  echo "code $code: xi dc $&xi_dc v, peak - ref $&gap100 mv at 100 mv, $&gap200 mv at 200 mv"

  * xi's dc against xo's over the last microsecond of the first hold, which must be
  * within 3 mv, and at the end of the 200 mv hold for the record
  let dc_first = 1000*mean(v(xi)[8000,8500] - v(xo)[8000,8500])
  let dc_high = 1000*mean(v(xi)[19500,20000] - v(xo)[19500,20000])
  echo "code $code: xi - xo dc $&dc_first mv after the first hold, $&dc_high mv after the 200 mv hold"
  echo "xi_xo_dc_mv_code$code = $&dc_first"
  let m = abs(dc_first)
  let dm = $dc_worst
  if m > dm
    set dc_worst = $&m
  end

  * xo's bias lags on the ramps, which moves the gain from the source to xi, so the
  * thresholds are read from xi itself: the source's set amplitude times the ratio of
  * xi's fundamental to the source's over the microsecond centred where the flag switched.
  * the ratio, not xi's fundamental alone, because the 2 ns grid interpolates between time
  * points that far apart and reads every fundamental 0.3% low
  let w = 2*pi*16e6

  let ok = v(osc_ok) gt half

  * fraction of time high in the last 2 us of each 100 mv hold, and of the last 2 us
  * of the 200 mv hold
  let low_a = mean(ok[7500,8500])
  let low_b = mean(ok[30500,31500])
  let high_c = mean(ok[19000,20000])
  let low_w = max(low_a, low_b)

  * rising threshold: the ramp starts at 100 mv at 17 us, so the time that the flag spends
  * low on the ramp gives the moment where it rose; likewise the time spent high on the
  * falling ramp from 200 mv at 40 us
  let low_on_rise = 20e-6*mean(1 - ok[8500,18499])
  let high_on_fall = 20e-6*mean(ok[20000,29999])
  let rise_at = floor((17e-6 + low_on_rise - 0.5e-6)/2e-9)
  let rise_at = max(min(rise_at, 18000), 8500)
  let fall_at = floor((40e-6 + high_on_fall - 0.5e-6)/2e-9)
  let fall_at = max(min(fall_at, 29500), 20000)
  let t = time[rise_at,rise_at + 499]
  let x = v(xi)[rise_at,rise_at + 499]
  let e = v(sine)[rise_at,rise_at + 499]
  let set_mv = 1000*$scale*mean(v(amp)[rise_at,rise_at + 499])
  let rise_mv = set_mv*sqrt((mean(x*sin(w*t))^2 + mean(x*cos(w*t))^2)/(mean(e*sin(w*t))^2 + mean(e*cos(w*t))^2))
  let t = time[fall_at,fall_at + 499]
  let x = v(xi)[fall_at,fall_at + 499]
  let e = v(sine)[fall_at,fall_at + 499]
  let set_mv = 1000*$scale*mean(v(amp)[fall_at,fall_at + 499])
  let fall_mv = set_mv*sqrt((mean(x*sin(w*t))^2 + mean(x*cos(w*t))^2)/(mean(e*sin(w*t))^2 + mean(e*cos(w*t))^2))

  * a threshold stands only where the flag was low at the start of the rising ramp and
  * high at its end, and high at the start of the falling ramp and low at its end
  let rose = (1 - ok[8500])*ok[18499]
  let fell = ok[20000]*(1 - ok[29999])

  echo "code $code: high at 100 mv $&low_a then $&low_b, high at 200 mv $&high_c, rise $&rise_mv mv, fall $&fall_mv mv"
  echo "flag_rise_mv_code$code = $&rise_mv"
  echo "flag_fall_mv_code$code = $&fall_mv"
  if rose < 0.5
    set rose_all = 0
  end
  if fell < 0.5
    set fell_all = 0
  end
  let r = $rise_max
  if rise_mv > r
    set rise_max = $&rise_mv
  end
  let f = $fall_min
  if fall_mv < f
    set fall_min = $&fall_mv
  end
  let lm = $low_max
  if low_w > lm
    set low_max = $&low_w
  end
  let hm = $high_min
  if high_c < hm
    set high_min = $&high_c
  end
end

echo "flag_high_at_100mv = $low_max"
echo "flag_high_at_200mv = $high_min"
echo "xi_xo_dc_worst_mv = $dc_worst"
let settled = $dc_worst lt 3
if $rose_all*settled > 0.5
  echo "flag_rise_mv = $rise_max"
end
if $fell_all*settled > 0.5
  echo "flag_fall_mv = $fall_min"
end
echo "flag_rose_all = $rose_all"
echo "flag_fell_all = $fell_all"
.endc
.end
