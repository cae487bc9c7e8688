peakdet alone: xi amplitude at which peak rises through ref, 16 mhz sine ramped from 80 to 230 mv

vdd vdd 0 {vdd}

* vbn from 10 ua, the current that the dac's bias mirror gives its vbn diode, into a copy of
* that 3.1/4 um diode. the reference has its own supply, so that vdd's current is the cell's
vrefsupply refsupply 0 {vdd}
iref refsupply vbn 10u
rref refsupply vbn 100meg
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=3.1 l=4 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78

* enable high through 1k
ven enable 0 {vdd}
ren enable en 1k

* xi from 10 ohm on 0.6 v of dc, which the detector's coupling capacitor blocks.
* amplitude: 80 mv from 1 us, held for 5 us while the gate's and the bias node's
* time constants (near 0.15 and 0.5 us) settle, then 5 mv/us up to 230 mv at 36 us
vamp amp 0 pwl(0 0 1u 0.08 6u 0.08 36u 0.23)
bdrive sine 0 v = 0.6 + v(amp)*sin(2*pi*16e6*time)
rdrive sine xi 10

xpeak vdd 0 xi vbn peak ref en peakdet

* the comparator's pair loads each input with about 0.18 pf at 16 mhz (an ac run of its
* schematic at tt), and the wire with 20 ff more
cpeak peak 0 0.2p
cref ref 0 0.2p

.control
set num_threads=1
let vddv = @vdd[dc]

* operating point with no swing: bias up, ref within the comparator's range, peak below ref
save v(vbn) v(peak) v(ref)
op
let op_good = (v(vbn) gt 0.3)*(v(ref) gt 0.1)*(v(ref) lt vddv - 0.3)*(v(peak) lt v(ref))
let gap0 = 1000*(v(ref) - v(peak))
echo "ref - peak with no swing: $&gap0 mv"
set op_good = $&op_good
echo "operating_point_good = $op_good"
destroy all

let opg = $op_good
if opg > 0.5
  delete all
  save v(amp) v(sine) v(xi) v(peak) v(ref) i(vdd)
  tran 1n 36u 0 1n

  * first rising crossing of peak through ref; a failed measure keeps the old value
  let t_cross = -1
  meas tran t_cross when v(peak)=v(ref) rise=1
  set t_cross = $&t_cross
  linearize v(amp) v(sine) v(xi) v(peak) v(ref) i(vdd)
  let t_cross = $t_cross

  * below at the ramp's start, above at its end, and a crossing on the ramp
  let start = 6000
  let last = length(time) - 1
  let below = mean(v(peak)[start,start + 99] - v(ref)[start,start + 99]) lt 0
  let above = mean(v(peak)[last - 99,last] - v(ref)[last - 99,last]) gt 0
  let on_ramp = (t_cross gt 6.5e-6)*(t_cross lt 35.5e-6)
  let good = below*above*on_ramp
  echo "peak below ref at the ramp's start $&below, above at its end $&above, crossing at $&t_cross s"

  * xi's fundamental over the microsecond centred on the crossing, as the source's set
  * amplitude times the ratio of xi's fundamental to the source's, which cancels the grid's
  * interpolation loss
  if good > 0.5
    let w = 2*pi*16e6
    let k0 = floor(t_cross/1e-9) - 500
    let t = time[k0,k0 + 999]
    let x = v(xi)[k0,k0 + 999]
    let e = v(sine)[k0,k0 + 999]
    let set_mv = 1000*mean(v(amp)[k0,k0 + 999])
    let threshold_mv = set_mv*sqrt((mean(x*sin(w*t))^2 + mean(x*cos(w*t))^2)/(mean(e*sin(w*t))^2 + mean(e*cos(w*t))^2))
    let ref_v = mean(v(ref)[k0,k0 + 999])
    echo "threshold_mv = $&threshold_mv"
    echo "ref_v = $&ref_v"
  end

  * supply current over the last microsecond, at 230 mv of swing
  let idd_ua = -1e6*mean(i(vdd)[last - 999,last])
  echo "idd_ua = $&idd_ua"
end
.endc
.end
