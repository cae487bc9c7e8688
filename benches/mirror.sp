mirror gain error: dac and lvmirror, codes 0 to 31, output held from 0.5 v to vdd - 0.35 v

vdd vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg

* code pins through 1k, the bits decoded from one swept source
vcode code 0 0
b0 c0 0 v = {vdd}*(floor(v(code) + 0.5) - 2*floor(v(code)/2 + 0.25))
b1 c1 0 v = {vdd}*(floor(v(code)/2 + 0.25) - 2*floor(v(code)/4 + 0.125))
b2 c2 0 v = {vdd}*(floor(v(code)/4 + 0.125) - 2*floor(v(code)/8 + 0.0625))
b3 c3 0 v = {vdd}*(floor(v(code)/8 + 0.0625) - 2*floor(v(code)/16 + 0.03125))
b4 c4 0 v = {vdd}*(floor(v(code)/16 + 0.03125) - 2*floor(v(code)/32 + 0.015625))
rc0 c0 code0 1k
rc1 c1 code1 1k
rc2 c2 code2 1k
rc3 c3 code3 1k
rc4 c4 code4 1k

* enable high through 1k
ven enable 0 {vdd}
ren enable en 1k

xdac vdd 0 iref iref vbn iin_dac code0 code1 code2 code3 code4 en dac
vsense iin iin_dac 0
xmirror vdd 0 iin out vbn gl gl vb vb vc vc en lvmirror
vout out 0 0.5

* saturation voltages from copies of m1, m2, m3 and the sinks at their bias
* device parameters of a drawn cell are not reachable once it is extracted, so each copy
* sits in the bench with its terminals copied from the cell's nets
ebias_gl rep_gl 0 gl 0 1
ebias_iin rep_iin 0 iin 0 1
ebias_x rep_x 0 xmirror.x 0 1
ebias_out rep_out 0 out 0 1
ebias_nr rep_nr 0 xmirror.nr 0 1
vrep_sink rep_sink 0 0.5
xrep_m1 rep_iin rep_gl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=2 nf=32 ad=92.8 as=98.6 pd=649.3 ps=689.9
xrep_m2 rep_x rep_gl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=640 l=2 nf=32 ad=92.8 as=98.6 pd=649.3 ps=689.9
xrep_m3 rep_out vc rep_x vdd sky130_fd_pr__pfet_01v8_lvt w=800 l=1 nf=40 ad=116 as=121.8 pd=811.6 ps=852.2
xrep_ib rep_sink vbn 0 0 sky130_fd_pr__nfet_01v8 w=6.2 l=8 nf=4 ad=0.899 as=1.349 pd=7.36 ps=11.04
xrep_copy rep_sink rep_nr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
btemp temp 0 v = temper

.save i(vout) i(vsense) v(iin) v(gl) v(out) v(vb) v(vc) v(temp)
.save v(xmirror.x) v(xmirror.d6) v(xmirror.d4) v(xmirror.sg) v(xmirror.s41) v(xmirror.b) v(xmirror.s61) v(xmirror.nr)
.save @m.xrep_m1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xrep_m2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.xrep_m3.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xrep_ib.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xrep_copy.msky130_fd_pr__nfet_01v8[vdsat]

.control
set num_threads=1
let vddv = @vdd[dc]
let vhigh = vddv - 0.35
let vstep = (vhigh - 0.5)/4

* five output levels inside each code, codes 0 to 31: point 5*code + level
dc vout 0.5 $&vhigh $&vstep vcode 0 31 1
let npts = length(i(vout))
let iin_a = i(vsense)
let live = iin_a gt 1e-7
let good = floor(mean(live)*npts + 0.5)
let err = 100*abs(i(vout)/(iin_a + 1e-12*(1 - live)) - 1)*live

* worst point, kept with its place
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
let worst_code = floor(worst_at/5)
let worst_vout = 0.5 + (worst_at - 5*worst_code)*vstep

* change of the output current from 0.5 v to vdd - 0.35 v, against the input, so that a
* cascode that loses its headroom shows apart from the pair's offset
let drop = 0
let drop_code = -1
let c = 0
while c < 32
  let lo = 5*c
  let hi = 5*c + 4
  if live[lo] > 0
    let d = 100*abs(i(vout)[hi] - i(vout)[lo])/iin_a[lo]
    if d > drop
      let drop = d
      let drop_code = c
    end
  end
  let c = c + 1
end

* a point that failed voids both figures
if good = 160
  if npts = 160
    echo "gain_error_pct = $&worst"
    echo "output_drop_pct = $&drop"
  end
end
let failed = 160 - good
echo "points_failed = $&failed"
echo "worst_code = $&worst_code"
echo "worst_vout_v = $&worst_vout"
echo "drop_code = $&drop_code"

* drain voltages against the rule and against saturation, at codes 0, 16 and 31
* the rule sets vsd6 to m1's veb; in weak inversion that is -ut ln(1 - w5/w'), 2.0 ut here
let ut = 8.617e-5*(v(temp)[0] + 273.15)
let rule_weak = -1000*ut*ln(1 - (1 - (1 - sqrt(0.4))^2))
echo "vsd6_rule_weak_mv = $&rule_weak"
foreach code 0 16 31
  let lo = 5*$code
  let hi = 5*$code + 4
  let vsd6 = 1000*(vddv - v(xmirror.d6)[lo])
  let veb1 = 1000*@m.xrep_m1.msky130_fd_pr__pfet_01v8_lvt[vdsat][lo]
  let vsd2 = 1000*(vddv - v(xmirror.x)[lo])
  let vsd2_high = 1000*(vddv - v(xmirror.x)[hi])
  let vdsat2 = 1000*@m.xrep_m2.msky130_fd_pr__pfet_01v8_lvt[vdsat][lo]
  let vds12 = 1000*(v(xmirror.x)[lo] - v(iin)[lo])
  let vds12_high = 1000*(v(xmirror.x)[hi] - v(iin)[hi])
  let vsd_ms1 = 1000*(v(iin)[lo] - v(gl)[lo])
  echo "vsd6_mv_code$code = $&vsd6"
  echo "veb1_mv_code$code = $&veb1"
  echo "vsd2_mv_code$code = $&vsd2"
  echo "vsd2_high_mv_code$code = $&vsd2_high"
  echo "vdsat2_mv_code$code = $&vdsat2"
  echo "vds1_minus_vds2_mv_code$code = $&vds12"
  echo "vds1_minus_vds2_high_mv_code$code = $&vds12_high"
  echo "vsd_ms1_mv_code$code = $&vsd_ms1"
end

* headroom at code 31 with the output at 0.5 v and at vdd - 0.35 v: each sink's vds - vdsat,
* the least of them, and the output cascode's vsd - vdsat at the high output
foreach level 0 4
  let p = 155 + $level
  let sat_ib = @m.xrep_ib.msky130_fd_pr__nfet_01v8[vdsat][p]
  let sat_copy = @m.xrep_copy.msky130_fd_pr__nfet_01v8[vdsat][p]
  let m_ib1 = v(xmirror.sg)[p] - sat_ib
  let m_ib2 = v(vb)[p] - sat_ib
  let m_ib41 = v(xmirror.s41)[p] - sat_ib
  let m_ib5 = v(xmirror.b)[p] - sat_ib
  let m_ib61 = v(xmirror.s61)[p] - sat_ib
  let m_copy5 = v(xmirror.b)[p] - sat_copy
  let m_copy6 = v(vc)[p] - sat_copy
  let least = min(min(min(m_ib1, m_ib2), min(m_ib41, m_ib5)), min(min(m_ib61, m_copy5), m_copy6))
  let m3_margin = v(xmirror.x)[p] - v(out)[p] - @m.xrep_m3.msky130_fd_pr__pfet_01v8_lvt[vdsat][p]
  let m3_gate = v(vc)[p]
  echo "sink_margin_v_level$level = $&least"
  echo "sink_ib1_margin_v_level$level = $&m_ib1"
  echo "sink_ib2_margin_v_level$level = $&m_ib2"
  echo "sink_copy6_margin_v_level$level = $&m_copy6"
  echo "m3_margin_v_level$level = $&m3_margin"
  echo "m3_gate_v_level$level = $&m3_gate"
end
.endc
.end
