negative resistance at the crystal terminals: whole core, motional arm removed, c0 kept
.include top/luano_core.spice

vdd vdd 0 {vdd}
iref vdd iref 10u
rref vdd iref 100meg

* code pins through 1k, code 16
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 {vdd}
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
cc0 xo xi 3p
cclk clk 0 50f
cok osc_ok 0 10f

* 1 a ac current into xo and out of xi, so v(xo, xi) is the terminal impedance
iprobe xi xo dc 0 ac 1

* xo to ground at 16 mhz through 1 f once rshort is altered to 1 mohm, for the amplifier's gm;
* 1e15 ohm otherwise, and open at dc either way
rshort xo xo_short 1e15
cshort xo_short 0 1

.control
set num_threads=1
let vddv = @vdd[dc]
set vddv = $&vddv
set op_good = 1
set op_worst_mv = 0
foreach code 16 0 31
  let x0 = vddv*(floor($code/1) - 2*floor($code/2))
  let x1 = vddv*(floor($code/2) - 2*floor($code/4))
  let x2 = vddv*(floor($code/4) - 2*floor($code/8))
  let x3 = vddv*(floor($code/8) - 2*floor($code/16))
  let x4 = vddv*(floor($code/16) - 2*floor($code/32))
  alter vc0 dc = $&x0
  alter vc1 dc = $&x1
  alter vc2 dc = $&x2
  alter vc3 dc = $&x3
  alter vc4 dc = $&x4

  * ngspice falls back to a transient when every dc method fails, and the ac analysis then
  * runs on whatever it left, so each code's point is judged by its own nodes: the
  * reference live and xi's dc within 5 mv of xo's, which the feedback resistor alone sets
  op
  let dc_mv = 1000*(v(xi) - v(xo))
  let good = (abs(dc_mv) lt 5)*(v(iref) gt 0.3)*(v(iref) lt $vddv - 0.1)
  echo "xi_xo_dc_mv_code$code = $&dc_mv"
  if good < 0.5
    set op_good = 0
  end
  if abs(dc_mv) > $op_worst_mv
    let worst = abs(dc_mv)
    set op_worst_mv = $&worst
  end
  if $code = 16
    let id = i(v.xcore.vprobe_amp)
    set id16 = $&id
  end
  destroy $curplot

  ac lin 1 16meg 16meg
  let r = -real(v(xo) - v(xi))
  let x = imag(v(xo) - v(xi))
  set r_$code = $&r
  set x_$code = $&x
  * the amplifier's transconductance with xo held at ac ground, from its drain current over
  * xi; the drawn cell's devices cannot be named, so its current comes through vprobe_amp
  if $code = 16
    alter rshort = 1e-3
    ac lin 1 16meg 16meg
    let gm = real(i(v.xcore.vprobe_amp)/v(xi))
    set gm16 = $&gm
    alter rshort = 1e15
  end
end

* two-node formula at the measured gm, with the bench capacitances alone
let gm = $gm16
let w = 2*pi*16e6
let c1 = 12e-12
let c2 = 12e-12
let c0 = 3e-12
let rf = gm*c1*c2/((gm*c0)^2 + w^2*(c0*c1 + c0*c2 + c1*c2)^2)
let gm_ms = gm*1e3

* load capacitance that the crystal's motional arm sees at start-up, from the reactance at
* 16 mhz at full small-signal gm, and the frequency that the bench crystal (16.5 mh, 6 ff) is
* pulled to by it. in steady oscillation gm has fallen and the load is larger: the df bench
* gives those
let lm = 16.5e-3
let cm = 6e-15
let cload = -1/(w*$x_16)
let fs = 1/(2*pi*sqrt(lm*cm))
let fpull = fs*sqrt(1 + cm/cload)
let cload_pf = cload*1e12
let clock_mhz = fpull/1e6
let pull_ppm = 1e6*(fpull/16e6 - 1)
let id_ua = $id16*1e6
echo "operating_point_good = $op_good"
echo "xi_xo_dc_worst_mv = $op_worst_mv"
if $op_good = 1
  echo "ohm = $r_16"
  echo "ohm_code0 = $r_0"
  echo "ohm_code31 = $r_31"
  echo "reactance_ohm = $x_16"
  echo "ohm_formula = $&rf"
  echo "amp_gm_ms = $&gm_ms"
  echo "amp_id_ua = $&id_ua"
  echo "startup_load_cap_pf = $&cload_pf"
  echo "startup_clock_mhz = $&clock_mhz"
  echo "startup_clock_error_ppm = $&pull_ppm"
end
.endc
.end
