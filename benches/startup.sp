start-up: supply ramp from 0 in 10 us, codes 0, 16 and 31 with the reference after the supply, code 16 with the reference ramping with it, code 16 with EN after both, and EN low then high again after oscillation
.include top/luano_core.spice

vdd vdd 0 {vdd}
vsupply vdd_ramp 0 pwl(0 0 10u {vdd})

* reference current, 10 ua from the ramped supply, either in 5 us after the supply (after)
* or ramping with it (with), as vwhich picks. its output gives way within about 50 mv of
* the ramped supply, as a real source would, because an ideal 10 ua into iref with no
* supply under it drives the node above the rails
vafter after 0 pwl(0 0 10u 0 15u 1)
vwith with 0 pwl(0 0 10u 1)
vwhich which 0 0
biref vdd_ramp iref i = 10u*(v(which)*v(with) + (1 - v(which))*v(after))*(1 - exp(-max(v(vdd_ramp) - v(iref), 0)/0.05))
rref vdd_ramp iref 100meg

* code pins through 1k, each from the ramped supply when its bit is set
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 1
bc0 c0 0 v = v(vdd_ramp)*v(bit0)
bc1 c1 0 v = v(vdd_ramp)*v(bit1)
bc2 c2 0 v = v(vdd_ramp)*v(bit2)
bc3 c3 0 v = v(vdd_ramp)*v(bit3)
bc4 c4 0 v = v(vdd_ramp)*v(bit4)
rc0 c0 code0 1k
rc1 c1 code1 1k
rc2 c2 code2 1k
rc3 c3 code3 1k
rc4 c4 code4 1k

* enable through 1k: with the ramped supply (vensel 0), rising at 20 us once the supply and
* the reference are up (1), or low from 32 to 36 us (2)
vensel ensel 0 0
venlate enlate 0 pwl(0 0 20u 0 20.001u 1)
vengap engap 0 pwl(0 1 32u 1 32.001u 0 36u 0 36.001u 1)
ben enable 0 v = v(vdd_ramp)*((v(ensel) < 0.5) + (abs(v(ensel) - 1) < 0.5)*v(enlate) + (v(ensel) > 1.5)*v(engap))
ren enable en 1k

xcore vdd_ramp 0 iref xi xo clk osc_ok code0 code1 code2 code3 code4 en luano_core

* xi swing for the last case: 0.6 v from 25 us, stopped as EN falls at 32 us, and 0.3 v from
* 50 us, through 10 ohm and 100 pf as in the flag bench. rdrive is 1 tohm in the other cases,
* so the 100 pf does not slow xi's settling
vswing swing 0 pwl(0 0 25u 0 26u 0.6 32u 0.6 32.5u 0 50u 0 50.5u 0.3)
bdrive sine 0 v = v(swing)*sin(2*pi*16e6*time)
rdrive sine drive1 1e12
cdrive drive1 xi 100p

* load capacitors with pins and c0; the motional arm is left out so that xi and xo settle
* to their bias instead of starting to oscillate
cc0 xo xi 3p
cxi xi 0 12p
cxo xo 0 12p
cclk clk 0 50f
cok osc_ok 0 10f

.save v(xcore.gate_line) v(xcore.cascode_bias) v(xcore.cascode_gate) v(xcore.vbn) v(xcore.iin)
.save v(xi) v(xo) v(xcore.peak) v(xcore.ref) v(xcore.xdac.vcas) v(xcore.xsquare.bias) v(osc_ok) v(clk)
.save v(xcore.xsquare.n1)

* gear integration, because the trapezoidal rule stalls on the floating dac switch nodes
.option method=gear reltol=1e-4

.control
set num_threads=1
let vddv = @vdd[dc]
set vddv = $&vddv

* results live in variables, because every run opens a new plot
set worst = 0
set worst_case = none
set unsettled = 0
set short = 0
set false_flag = 0

* cases: code, the reference after (0) or with (1) the supply, EN with the supply or after
* both, and the time from which settling counts
foreach index 0 1 2 3 4
  reset
  set code = 0
  set with = 0
  set ensel = 0
  set ramp_end = 15
  set case = code0
  if $index = 1
    set code = 16
    set case = code16
  end
  if $index = 2
    set code = 31
    set case = code31
  end
  if $index = 3
    set code = 16
    set with = 1
    set ramp_end = 10
    set case = code16_iref_with_supply
  end
  if $index = 4
    set code = 16
    set ensel = 1
    set ramp_end = 20
    set case = code16_en_after_supply
  end
  let b0 = floor($code/1) - 2*floor($code/2)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b3 = floor($code/8) - 2*floor($code/16)
  let b4 = floor($code/16) - 2*floor($code/32)
  alter vbit0 dc = $&b0
  alter vbit1 dc = $&b1
  alter vbit2 dc = $&b2
  alter vbit3 dc = $&b3
  alter vbit4 dc = $&b4
  alter vwhich dc = $with
  alter vensel dc = $ensel

  * ramps, then 85 us or more of settling
  tran 20n 100u 0 20n
  set ramp = $curplot
  let last = v(osc_ok)[length(time)-1]
  set osc_ok_end = $&last

  * with no swing at xi the flag must stay low through the whole run
  let npts = length(time)
  let dt = time[1, npts - 1] - time[0, npts - 2]
  let high = v(osc_ok)[0, npts - 2] gt $vddv/2
  let high_ns = 1e9*mean(dt*high)*(npts - 1)
  set high_ns = $&high_ns
  let worst_high = max($false_flag, high_ns)
  set false_flag = $&worst_high
  let last = time[length(time)-1]*1e6
  set t_end = $&last

  * operating point with the supply and the reference up
  alter vsupply dc = $vddv
  alter vafter dc = 1
  alter vwith dc = 1
  alter venlate dc = 1
  op
  set point = $curplot

  * the squarer's first stage and its replica are one inverter with one input at dc, so n1
  * equals bias. gmin stepping once returned n1 at vdd and bias 35 mv off (ss_hot, code 16),
  * a point the transient never reached, so such a point is found again by source stepping
  let mismatch = abs({$point}.v(xcore.xsquare.n1) - {$point}.v(xcore.xsquare.bias))
  if mismatch > 0.02
    echo "$case: operating point by gmin stepping has n1 $&mismatch v off bias, found again by source stepping"
    destroy $point
    option gminsteps=0
    op
    set point = $curplot
    option gminsteps=10
  end

  * settling time after the ramps: the last time a node is more than 1% off its
  * operating point
  set case_worst = 0
  set case_node = none
  set case_unsettled = 0
  foreach node xcore.gate_line xcore.cascode_bias xcore.cascode_gate xcore.vbn xcore.iin xi xo xcore.peak xcore.ref xcore.xdac.vcas xcore.xsquare.bias
    let target = {$point}.v($node)
    let wave = {$ramp}.v($node)
    let t = {$ramp}.time
    let off = abs(wave - target) gt 0.01*abs(target)
    let last_off = vecmax(t*off)
    if off[length(off)-1] > 0
      let nu = $case_unsettled + 1
      set case_unsettled = $&nu
    end
    let settle = max(last_off - $ramp_end*1e-6, 0)*1e6
    echo "$case $node: operating point $&target v, last off by 1% at $&settle us after the ramps"
    let w = $case_worst
    if settle > w
      set case_worst = $&settle
      set case_node = $node
    end
  end
  destroy $point
  destroy $ramp

  * a transient that stopped short, or a node still off its operating point at the end (a
  * second stable state), voids the figure
  if $t_end < 99.9
    set short = 1
  end
  let nu = $unsettled + $case_unsettled
  set unsettled = $&nu
  echo "settle_us_$case = $case_worst"
  echo "unsettled_nodes_$case = $case_unsettled"
  echo "osc_ok_end_v_$case = $osc_ok_end"
  echo "osc_ok_high_ns_$case = $high_ns"
  echo "slowest node, $case: $case_node"
  let w = $worst
  if $case_worst > w
    set worst = $case_worst
    set worst_case = $case
  end
end

* EN low, then high again after oscillation, code 16: xi swings at 0.6 v from 25 us, EN
* falls at 32 us as the swing stops, and rises at 36 us with xi quiet. OSC_OK and CLK must
* stay low until the swing comes back at 50 us (0.3 v), and OSC_OK must then rise. the
* comparator's arming holds the flag for some 7 us after EN, so the quiet time runs on past it
* for a stale detector to show. read on a 2 ns grid
reset
alter vbit0 dc = 0
alter vbit1 dc = 0
alter vbit2 dc = 0
alter vbit3 dc = 0
alter vbit4 dc = 1
alter vwhich dc = 0
alter vensel dc = 2
alter rdrive = 10
tran 2n 56u 0 2n
set stale_run = $curplot
linearize v(osc_ok) v(clk)
let ok = v(osc_ok) gt $vddv/2
let clock_high = v(clk) gt $vddv/2
let before = mean(ok[15500,16000])
let stale_ns = 14002*mean(ok[18000,25000])
let clock_ns = 14002*mean(clock_high[18000,25000])
let after = mean(ok[27500,28000])
let last = time[length(time)-1]*1e6
echo "osc_ok_high_before_en_falls = $&before"
echo "osc_ok_high_at_end = $&after"
echo "stale_flag_time_ns = $&stale_ns"
echo "quiet_clock_time_ns = $&clock_ns"
if last > 55.9
  if before > 0.99
    if after > 0.99
      echo "stale_flag_ns = $&stale_ns"
      echo "quiet_clock_ns = $&clock_ns"
    end
  end
end
destroy $stale_run

if $short = 0
  if $unsettled = 0
    echo "settle_us = $worst"
  end
  echo "false_flag_ns = $false_flag"
end
echo "unsettled_nodes = $unsettled"
echo "stopped_short = $short"
echo "slowest case: $worst_case"
.endc
.end
