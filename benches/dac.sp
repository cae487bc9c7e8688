dac alone: codes 0 to 31 in one sweep, IIN held at vdd - 0.15 v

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

* RGATE joined to IREF by a wire, as in the core
* enable high through 1k
ven enable 0 {vdd}
ren enable en 1k

xdac vdd 0 iref iref vbn iin code0 code1 code2 code3 code4 en dac
vsense hold iin 0
vhold hold 0 {vdd - 0.15}

.control
set num_threads=1
dc vcode 0 31 1

* a sweep that stopped short, or a code below 0.1 uA, voids the figures
let idac = i(vsense)
let points = length(idac)
let good = mean(idac gt 1e-7)*points
echo "codes_run = $&good"
if points eq 32
  if good eq 32
    let lsb_ua = (idac[31] - idac[0])/31*1e6
    let zero_ua = idac[0]*1e6
    let full_ua = idac[31]*1e6
    echo "lsb_ua = $&lsb_ua"
    echo "zero_ua = $&zero_ua"
    echo "full_ua = $&full_ua"
  end
end
.endc
.end
