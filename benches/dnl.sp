dac linearity: dac and lvmirror, codes 0 to 31 in one sweep, output held at vdd/2

vdd vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg

* code pins through 1k, each bit taken from the stepped code
* the half code keeps floor() away from its steps
vcode code 0 0
bc0 c0 0 v = v(vdd)*(floor((v(code) + 0.5)/1) - 2*floor((v(code) + 0.5)/2))
bc1 c1 0 v = v(vdd)*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
bc2 c2 0 v = v(vdd)*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
bc3 c3 0 v = v(vdd)*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
bc4 c4 0 v = v(vdd)*(floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32))
rc0 c0 code0 1k
rc1 c1 code1 1k
rc2 c2 code2 1k
rc3 c3 code3 1k
rc4 c4 code4 1k

* reference loop closed as in the core
* enable high through 1k
ven enable 0 {vdd}
ren enable en 1k

xdac vdd 0 iref iref vbn iin_dac code0 code1 code2 code3 code4 en dac
vsense iin iin_dac 0
xmirror vdd 0 iin out vbn gl gl vb vb vc vc en lvmirror
vout out 0 {vdd/2}

.control
set num_threads=1
dc vcode 0 31 1

* a sweep that stopped short, or a code below 0.1 uA, voids the figures
let iout = i(vout)
let idac = i(vsense)
let points = length(iout)
let good = mean(iout gt 1e-7)*points
let dac_good = mean(idac gt 1e-7)*points
echo "codes_run = $&good"

if points eq 32
  * end-point line through codes 0 and 31, at the mirror's output
  let lsb = (iout[31] - iout[0])/31
  let step = iout[1,31] - iout[0,30]
  let dnl = vecmax(abs(step/lsb - 1))
  let line = iout[0] + lsb*vector(32)
  let inl = vecmax(abs(iout - line)/lsb)
  if good eq 32
    echo "dnl_lsb = $&dnl"
    echo "inl_lsb = $&inl"

    * each code's step and distance from the line, for the datasheet's curve
    let dnl_each = step/lsb - 1
    let inl_each = (iout - line)/lsb
    set k = 0
    repeat 32
      let at = $k
      let inl_k = inl_each[at]
      echo "inl_lsb_code$k = $&inl_k"
      if $k > 0
        let dnl_k = dnl_each[at - 1]
        echo "dnl_lsb_code$k = $&dnl_k"
      end
      let next = $k + 1
      set k = $&next
    end
  end
  let lsb_ua = lsb*1e6
  let zero_ua = iout[0]*1e6
  let full_ua = iout[31]*1e6
  echo "lsb_ua = $&lsb_ua"
  echo "code0_ua = $&zero_ua"
  echo "code31_ua = $&full_ua"

  * the dac's own output, ahead of the mirror
  if dac_good eq 32
    let dac_lsb_ua = (idac[31] - idac[0])/31*1e6
    let dac_zero_ua = idac[0]*1e6
    let dac_full_ua = idac[31]*1e6
    echo "dac_lsb_ua = $&dac_lsb_ua"
    echo "dac_zero_ua = $&dac_zero_ua"
    echo "dac_full_ua = $&dac_full_ua"
  end
end
.endc
.end
