comparator alone: hysteresis, peak ramped up and down through ref held at the detector's level

vdd vdd 0 {vdd}

* vbn from 10 ua into a copy of the dac's 3.1/4 um diode, on a supply of its own
vrefsupply refsupply 0 {vdd}
iref refsupply vbn 10u
rref refsupply vbn 100meg
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=3.1 l=4 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78

* enable high through 1k
ven enable 0 {vdd}
ren enable en 1k

* ref at 0.5375 v, the detector's ref at tt in its own bench. peak 15 mv under it until
* 10 us, past the 7 us arming delay, then 0.01 mv/us up to 15 mv over it and back down.
* the ramp is that slow because the comparator answers a few mv of overdrive in about 2 us:
* at 1 mv/us the thresholds read some 2 mv further out each, and the width 6 mv against
* 1 mv at 0.005 mv/us, at tt. each source sits behind the load of the detector's capacitors
vref refset 0 0.5375
vpeak peakset 0 pwl(0 0.5225 10u 0.5225 3010u 0.5525 6010u 0.5225)
rref_in refset ref 1k
rpeak_in peakset peak 1k
cref ref 0 1p
cpeak peak 0 2.9p

xcomp vdd 0 peak ref vbn osc_ok en comparator
cok osc_ok 0 10f

.control
set num_threads=1
let vddv = @vdd[dc]
let half = vddv/2

* operating point: bias up, tail above the inputs, flag low
save v(vbn) v(osc_ok) v(xcomp.tail)
op
let op_good = (v(vbn) gt 0.3)*(v(xcomp.tail) gt 0.6)*(v(osc_ok) lt 0.2)
set op_good = $&op_good
echo "operating_point_good = $op_good"
destroy all

let opg = $op_good
if opg > 0.5
  delete all
  save v(osc_ok) v(peak) v(ref) i(vdd)
  tran 100n 6010u 0 500n

  * crossings after the ramps start; a failed measure keeps the old value
  let t_rise = -1
  let t_fall = -1
  let before = 2*vddv
  meas tran before find v(osc_ok) at=9.9u
  meas tran t_rise when v(osc_ok)=half rise=1 from=10u
  meas tran t_fall when v(osc_ok)=half fall=1 from=10u
  let good = (before lt half)*(t_rise gt 10e-6)*(t_fall gt t_rise)
  echo "osc_ok $&before v before the ramps, rises at $&t_rise s, falls at $&t_fall s"
  if good > 0.5
    let peak_rise = -1
    let peak_fall = -1
    let ref_rise = -1
    let ref_fall = -1
    meas tran peak_rise find v(peak) at=$&t_rise
    meas tran ref_rise find v(ref) at=$&t_rise
    meas tran peak_fall find v(peak) at=$&t_fall
    meas tran ref_fall find v(ref) at=$&t_fall
    let found = (peak_rise gt 0)*(ref_rise gt 0)*(peak_fall gt 0)*(ref_fall gt 0)
    if found > 0.5
      let rise_mv = 1000*(peak_rise - ref_rise)
      let fall_mv = 1000*(peak_fall - ref_fall)
      let hysteresis_mv = rise_mv - fall_mv
      echo "rise_mv = $&rise_mv"
      echo "fall_mv = $&fall_mv"
      echo "hysteresis_mv = $&hysteresis_mv"
    end
  end

  * supply current with the flag low and settled
  let idd = 1
  meas tran idd avg i(vdd) from=5u to=10u
  if idd < 0
    let idd_ua = -1e6*idd
    echo "idd_ua = $&idd_ua"
  end
end
.endc
.end
