model parameters: the core's admittance at xi and xo, 16 mhz, codes 0 and 31

vdd vdd 0 {vdd}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 10u
rref refsupply iref 100meg

* code pins through 1k
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
rc0 c0 code0 1k
rc1 c1 code1 1k
rc2 c2 code2 1k
rc3 c3 code3 1k
rc4 c4 code4 1k

* enable high through 1k
ven enable 0 {vdd}
ren enable en 1k

xcore vdd 0 iref xi xo clk osc_ok code0 code1 code2 code3 code4 en luano_core
cclk clk 0 50f
cok osc_ok 0 10f

* 1 a ac into one pin at a time gives a column of the impedance matrix
ixi 0 xi dc 0 ac 1
ixo 0 xo dc 0 ac 0

.control
set num_threads=1
let vddv = @vdd[dc]
foreach code 0 31
  let level = vddv*$code/31
  alter vc0 dc = $&level
  alter vc1 dc = $&level
  alter vc2 dc = $&level
  alter vc3 dc = $&level
  alter vc4 dc = $&level

  * the same operating-point path as the code sweep
  save v(iref) v(xi) v(xo)
  option gminsteps=1
  op
  let good = (v(iref) gt 0.3)*(abs(v(xi) - v(xo)) lt 0.01)
  if good < 0.5
    option gminsteps=0
    op
    let good = (v(iref) gt 0.3)*(abs(v(xi) - v(xo)) lt 0.01)
  end
  let vref = v(iref)
  let gap = v(xi) - v(xo)
  set point = "$code $&vref $&gap $&good"
  destroy all

  save v(xi) v(xo)
  alter ixi ac = 1
  alter ixo ac = 0
  ac lin 1 16meg 16meg
  let z11 = v(xi)
  let z21 = v(xo)
  set inject_xi = $curplot
  alter ixi ac = 0
  alter ixo ac = 1
  ac lin 1 16meg 16meg
  let z12 = v(xi)
  let z22 = v(xo)
  let z11 = {$inject_xi}.z11
  let z21 = {$inject_xi}.z21

  * y = inverse of z; y11 = yxi + yx, y22 = yxo + yx, y12 = -yx, y21 = gm - yx
  let det = z11*z22 - z12*z21
  let y11 = z22/det
  let y12 = -z12/det
  let y21 = -z21/det
  let y22 = z11/det
  let w = 2*pi*16e6
  let xi_g = real(y11 + y12)
  let xi_c = imag(y11 + y12)/w
  let xo_g = real(y22 + y12)
  let xo_c = imag(y22 + y12)/w
  let x_g = -real(y12)
  let x_c = -imag(y12)/w
  let gm_re = real(y21 - y12)
  let gm_im = imag(y21 - y12)
  echo "admittance $point $&xi_g $&xi_c $&xo_g $&xo_c $&x_g $&x_c $&gm_re $&gm_im"
  destroy all
end
.endc
.end
