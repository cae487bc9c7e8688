amp alone: gm at 16 MHz with 123 uA into XO, XI biased through its own Rf

vdd vdd 0 {vdd}
idrain vdd xo 123u

* XI driven through 1 uF, so Rf is its only DC path
vin in 0 dc 0 ac 1
cin in in_sense 1u
vin_sense in_sense xi 0

* XO held at AC ground through 1 uF; gm is the current in this short over v(xi)
vout_sense xo out_sense 0
cout out_sense 0 1u

xamp xi xo 0 amp

.control
set num_threads=1
op
let vsupply = v(vdd)
let vxo = v(xo)
let vxi = v(xi)
let gap_mv = abs(vxo - vxi)*1e3
echo "xo_v = $&vxo"
echo "xi_v = $&vxi"
echo "gap_mv = $&gap_mv"

* the drain must sit between 0.2 V and VDD - 0.2 V with XI within 5 mV of it, or gm is
* void; the ac run opens a new plot, so the verdict is kept in a variable
let ok = (vxo gt 0.2) and (vxo lt vsupply - 0.2) and (gap_mv lt 5)
set bias_ok = $&ok

ac lin 1 16meg 16meg
let w = 2*pi*16e6
let y21 = -i(vout_sense)/v(xi)
let y11 = i(vin_sense)/v(xi)
let gm = real(y21)
let cgd_ff = -imag(y21)/w*1e15
let cin_ff = imag(y11)/w*1e15
echo "cgd_ff = $&cgd_ff"
echo "cin_ff = $&cin_ff"

if $bias_ok
  let gm_ms = gm*1e3
  echo "gm_ms = $&gm_ms"
end
.endc
.end
