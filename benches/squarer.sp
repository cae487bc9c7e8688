squarer alone: duty cycle of CLK into 50 fF from a 0.3 V, 16 MHz sine at XI, EN and OK high

vdd vdd 0 {vdd}

* XI has no dc path in the cell, so the sine is applied directly, from 10 ohm
vsine sine 0 sin({vdd/2} 0.3 16meg)
rsine sine xi 10

* enable and flag high through 1k
ven enable 0 {vdd}
ren enable en 1k
vok flag 0 {vdd}
rok flag ok 1k

xsq vdd 0 xi clk en ok squarer
cclk clk 0 50f

.save v(clk) i(vdd) v(xsq.bias) v(xsq.in)

.control
set num_threads=1
let half = @vdd[dc]/2

* the operating point must hold in at bias, with bias away from both rails; otherwise the
* transient is not run
op
let bias_v = v(xsq.bias)
let offset_mv = 1000*(v(xsq.in) - v(xsq.bias))
let op_good = (bias_v gt 0.2)*(bias_v lt 2*half - 0.2)*(abs(offset_mv) lt 1)
echo "bias_v = $&bias_v"
echo "in_offset_mv = $&offset_mv"
echo "operating_point_good = $&op_good"
if op_good < 0.5
  quit
end

* 0.05 ns steps throughout, so no clock edge falls inside a step. the bias settles through
* 1 mohm and 0.4 pf in about 0.4 us, and the duty is taken over the 16 periods from the
* first rising edge after 2 us, which must span 1 us within 1%
tran 0.05n 3.1u 0 0.05n
let t_first = -1
let t_last = -1
meas tran t_first when v(clk)=$&half rise=1 td=2u
meas tran t_last when v(clk)=$&half rise=17 td=2u
let span_ns = 1e9*(t_last - t_first)
echo "span_ns = $&span_ns"

* time above vdd/2 in each step, interpolated linearly across the steps where clk crosses it
let good = (t_first gt 2e-6)*(abs(span_ns - 1000) lt 10)
if good > 0.5
  let npts = length(time)
  let ta = time[0, npts - 2]
  let tb = time[1, npts - 1]
  let ca = v(clk)[0, npts - 2]
  let cb = v(clk)[1, npts - 1]
  let inside = ((ta + tb)/2 gt t_first)*((ta + tb)/2 lt t_last)
  let above_a = ca gt half
  let above_b = cb gt half
  let crossing = abs(above_a - above_b)
  let upper = (ca + cb + abs(ca - cb))/2
  let share = above_a*above_b + crossing*(upper - half)/(abs(cb - ca) + 1e-12)
  let duty = 100*mean(inside*(tb - ta)*share)/mean(inside*(tb - ta))
  let edges = mean(inside*crossing)*length(inside)
  let clk_high = vecmax(v(clk)[npts/2, npts - 1])
  let clk_low = vecmin(v(clk)[npts/2, npts - 1])
  echo "edges = $&edges"

  * supply current over the same periods, for the straps
  let idd = 1
  let idd_peak = 1
  meas tran idd avg i(vdd) from=$&t_first to=$&t_last
  meas tran idd_peak min i(vdd) from=$&t_first to=$&t_last
  if idd < 0
    let idd_ua = -1e6*idd
    let idd_peak_ua = -1e6*idd_peak
    echo "idd_ua = $&idd_ua"
    echo "idd_peak_ua = $&idd_peak_ua"
  end

  * 31 to 33 crossings between the first and last rising edges (no lost or extra pulse) and a
  * full swing
  let good = (edges gt 30.5)*(edges lt 33.5)*(clk_high gt 1.8*half)*(clk_low lt 0.2*half)
end
echo "clock_good = $&good"
if good > 0.5
  echo "duty_pct = $&duty"
end
.endc
.end
