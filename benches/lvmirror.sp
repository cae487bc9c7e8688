mirror alone: gain error with iin swept from 20 to 220 ua, output at 0.5 v and vdd - 0.35 v

vdd vdd 0 {vdd}

* vbn from 10 ua into a copy of the dac's bias diode
iref vdd vbn 10u
rref vdd vbn 100meg
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=3.1 l=4 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78

* input current from a source of high impedance, sensed at the mirror's input
isource feed 0 100u
rsource feed 0 50meg
csource feed 0 0.5p
vsense iin feed 0

* enable high through 1k
ven enable 0 {vdd}
ren enable en 1k

xmirror vdd 0 iin out vbn gl gl vb vb vc vc en lvmirror
vout out 0 0.5

.save i(vout) i(vsense) v(iin) v(gl) v(vc)

.control
set num_threads=1
let vhigh = @vdd[dc] - 0.35
let vstep = vhigh - 0.5

* point 21*level + step: input 20 to 220 ua by 10 ua, output at 0.5 v and vdd - 0.35 v
dc isource 20u 220u 10u vout 0.5 $&vhigh $&vstep
let npts = length(i(vout))
let iin_a = i(vsense)
let live = iin_a gt 1e-5
let good = floor(mean(live)*npts + 0.5)
let err = 100*abs(i(vout)/(iin_a + 1e-12*(1 - live)) - 1)*live

let worst = 0
let worst_at = -1
let k = 0
while k < npts
  if err[k] > worst
    let worst = err[k]
    let worst_at = k
  end
  let k = k + 1
end
let worst_level = floor(worst_at/21)
let worst_iin_ua = 1e6*iin_a[worst_at]
let worst_vout_v = 0.5 + worst_level*vstep

* a point that failed or a missing level voids the figure
if good = 42
  if npts = 42
    echo "gain_error_pct = $&worst"
  end
end
let failed = 42 - good
echo "points_failed = $&failed"
echo "worst_iin_ua = $&worst_iin_ua"
echo "worst_vout_v = $&worst_vout_v"
.endc
.end
