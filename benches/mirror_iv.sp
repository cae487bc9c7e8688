mirror output current against output voltage: dac and lvmirror at codes 0, 16 and 31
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

* enable high through 1k
ven enable 0 {vdd}
ren enable en 1k

xdac vdd 0 iref iref vbn iin_dac code0 code1 code2 code3 code4 en dac
vsense iin iin_dac 0
xmirror vdd 0 iin out vbn gl gl vb vb vc vc en lvmirror
vout out 0 0.5

.control
set num_threads=1
let vddv = @vdd[dc]

* output from 0 to vdd in 50 mv steps at each code, with the input current beside it
foreach code 0 16 31
  alter vcode dc = $code
  dc vout 0 $&vddv 0.05
  let iout = i(vout)*1e6
  let iin = i(vsense)*1e6
  let vo = v(out)
  * point names carry 100 times the code plus the step, since names can't join two variables
  let n = length(vo)
  let k = 0
  while k < n
    let point = 100*$code + k
    let v_k = vo[k]
    let i_k = iout[k]
    set point = $&point
    echo "vout_v_point$point = $&v_k"
    echo "iout_ua_point$point = $&i_k"
    let k = k + 1
  end
  let iin_mid = iin[10]
  echo "iin_ua_code$code = $&iin_mid"
end
.endc
.end
