whole oscillator with the bench crystal, code 16, started below its steady amplitude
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

* the operating point puts 0.5 ma in lm, and the source then lets go of it, so the
* motional arm starts near 0.28 v of xi amplitude
ikick m1 m2 pwl(0 0.5m 1n 0)

.save v(xi) v(xo) v(clk) v(osc_ok) i(vdd) v(iref)

.control
set num_threads=1
let vddv = @vdd[dc]
let half = vddv/2
set half = $&half
set vddv = $&vddv

* 384 cycles; the transient starts from an explicit operating point because its own
* one left the kick current out of lm. the point must have the reference live and xi's dc
* within 5 mv of xo's, as the feedback resistor alone sets it; otherwise nothing is run
op
let dc_mv = 1000*(v(xi) - v(xo))
let op_good = (abs(dc_mv) lt 5)*(v(iref) gt 0.3)*(v(iref) lt $vddv - 0.1)
set op_good = $&op_good
echo "xi_xo_dc_mv = $&dc_mv"
echo "operating_point_good = $op_good"
if $op_good = 0
  quit
end
tran 0.5n 24u 0 1n

* xi envelope from the fundamental over cycles 32 to 48 and over the last 16; a peak-to-peak
* reading would take in the drift of xi's dc while the bias follows the amplitude
linearize v(xi)
let w = 2*pi*16e6
let t = time[4000,5999]
let x = v(xi)[4000,5999]
let amp_start = 2*sqrt(mean(x*sin(w*t))^2 + mean(x*cos(w*t))^2)
let t = time[46000,47999]
let x = v(xi)[46000,47999]
let amp_end = 2*sqrt(mean(x*sin(w*t))^2 + mean(x*cos(w*t))^2)
let growth = 100*(amp_end/amp_start - 1)
set amp_start = $&amp_start
set amp_end = $&amp_end
set growth = $&growth
setplot previous

* clock over 31 periods from 21.95 us, flag at the end. CLK runs only while OSC_OK is high,
* so its edges are counted from a time, not from the start of the run
meas tran clk_span trig v(clk) val=$&half rise=1 td=21.95u targ v(clk) val=$&half rise=32 td=21.95u
meas tran ok_end find v(osc_ok) at=24u
let clk_mhz = 31/clk_span/1e6

* supply current over the last 32 cycles, near 0.3 v of amplitude; the df bench gives it
* at the steady amplitude
meas tran idd avg i(vdd) from=22u to=24u
let idd_ua = -idd*1e6

* a dead clock or flag, or an envelope that decays, voids the growth figure: the kick
* alone rings for many cycles with the amplifier off. the clock's rate is a running check
* only, because 1 ns trapezoidal steps pull it by about -840 ppm; the negres bench gives
* the frequency from the network's reactance
let running = 0
if clk_mhz > 15.9
  if clk_mhz < 16.1
    if ok_end > $half
      if $amp_end >= $amp_start
        let running = 1
      end
    end
  end
end
if running = 1
  echo "growth_pct = $growth"
end
echo "running = $&running"
echo "amplitude_start_v = $amp_start"
echo "amplitude_end_v = $amp_end"
echo "osc_ok_end_v = $&ok_end"
echo "idd_ua = $&idd_ua"
.endc
.end
