model parameters: dac and mirror, codes 0 to 31, output held by a copy of the amplifier

vdd vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 10u
rref refsupply iref 100meg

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

xdac vdd 0 iref iref vbn iin code0 code1 code2 code3 code4 en dac
xmirror vdd 0 iin out vbn gl gl vb vb vc vc en lvmirror
vprobe out xo 0
xamp xi xo 0 amp

.control
set num_threads=1

* operating point at code 0 by dynamic gmin stepping, and by source stepping where that
* ends with the reference off or xi away from xo (a false state of the extracted cells
* at ff, -40 c); the sweep then starts the same way
save v(iref) v(xi) v(xo)
option gminsteps=1
op
let good = (v(iref) gt 0.3)*(abs(v(xi) - v(xo)) lt 0.01)
if good < 0.5
  option gminsteps=0
  op
end
destroy all

save i(vprobe) v(iref) v(xi) v(xo)
dc vcode 0 31 1
let n = length(i(vprobe))
let k = 0
while k < n
  let i = i(vprobe)[k]
  let vd = v(xo)[k]
  let vref = v(iref)[k]
  let gap = v(xi)[k] - v(xo)[k]
  echo "dac $&k $&i $&vd $&vref $&gap"
  let k = k + 1
end
echo "dac_points = $&n"
.endc
.end
