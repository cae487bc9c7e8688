model bench: -re(z) at 16 mhz over codes 0 to 31, whole core, motional arm removed, c0 kept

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

* load capacitors with pins, crystal shunt capacitance, clock load
cxi xi 0 12p
cxo xo 0 12p
cc0 xo xi {c0_load}
cclk clk 0 50f
cok osc_ok 0 10f

* 1 a ac current into xo and out of xi, so v(xo, xi) is the terminal impedance
iprobe xi xo dc 0 ac 1

.control
set num_threads=1
let vddv = @vdd[dc]
let code = 0
while code < 32
  let x0 = vddv*(floor(code/1) - 2*floor(code/2))
  let x1 = vddv*(floor(code/2) - 2*floor(code/4))
  let x2 = vddv*(floor(code/4) - 2*floor(code/8))
  let x3 = vddv*(floor(code/8) - 2*floor(code/16))
  let x4 = vddv*(floor(code/16) - 2*floor(code/32))
  alter vc0 dc = x0
  alter vc1 dc = x1
  alter vc2 dc = x2
  alter vc3 dc = x3
  alter vc4 dc = x4

  * dynamic gmin stepping, then source stepping where that ends with the reference off or
  * xi away from xo (a false state of the extracted cells at ff, -40 c; source stepping
  * alone fails at ss, -40 c). the ac analysis's own operating point takes the same path
  save v(iref) v(xi) v(xo) i(v.xcore.vprobe_amp)
  option gminsteps=1
  op
  let stepped = 0
  let good = (v(iref) gt 0.3)*(abs(v(xi) - v(xo)) lt 0.01)
  if good < 0.5
    option gminsteps=0
    op
    let stepped = 1
    let good = (v(iref) gt 0.3)*(abs(v(xi) - v(xo)) lt 0.01)
  end
  let vref = v(iref)
  let gap = v(xi) - v(xo)
  let id = i(v.xcore.vprobe_amp)
  set point = "$&code $&vref $&gap $&id $&stepped $&good"
  destroy all

  save v(xi) v(xo)
  ac lin 1 16meg 16meg
  let r = -real(v(xo) - v(xi))
  let x = imag(v(xo) - v(xi))
  echo "code $point $&r $&x"
  destroy all
  let code = code + 1
end
.endc
.end
