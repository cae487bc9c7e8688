describing function: xi driven by a sine through a tuned source, dc from the core's own feedback resistor, code 16
.include top/luano_core.spice

* the supply ramps up in 2 us, the reference current follows, and the drive starts at
* 10 us, once the core has settled: an operating point at full supply fell into a false
* state with gmin stepping at ff, -40 c, 1.98 v, and source stepping failed there with high
* passives and at ss, -40 c, where the simulator's own fallback then ran for over 20 minutes
vlevel level 0 {vdd}
vdd vdd 0 pwl(0 0 2u {vdd})
vrefsupply refsupply 0 pwl(0 0 2u {vdd})
iref refsupply iref pwl(0 0 2u 0 3u 10u)
rref refsupply iref 100meg

* code pins through 1k, code 16 unless --at code=N
.param code=16
vc0 c0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vc1 c1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc2 c2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vc3 c3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vc4 c4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
rc0 c0 code0 1k
rc1 c1 code1 1k
rc2 c2 code2 1k
rc3 c3 code3 1k
rc4 c4 code4 1k

* enable high through 1k
ven enable 0 {vdd}
ren enable en 1k

xcore vdd 0 iref xi xo clk osc_ok code0 code1 code2 code3 code4 en luano_core

* sine source: 50 ohm, then 4.7 pf in series with the inductor that resonates it at 16 mhz.
* a plain large capacitor would hold xi's dc for hundreds of microseconds, because at the
* steady amplitude the amplifier's dc gain from xi to xo is under one. the tuned pair passes
* the fundamental as a short does and adds only 4.7 pf to xi at dc. the amplitude is set
* between segments through vset and follows it with 0.2 us
vset aset 0 0.63
rset aset amp 1k
cset amp 0 200p
bdrive sine 0 v = v(amp)*min(max(time - 10u, 0)/1u, 1)*sin(2*pi*16e6*time)
rdrive sine drive1 50
ldrive drive1 drive2 21.053u
cdrive drive2 xi 4.7p

* crystal branch: 60 ohm, dc block and inductor giving the motional reactance, beside c0.
* the block is 4.7 pf because xi's dc moves it by the swing of xi and xo together, so it
* weighs on the dc settling one for one
rb xo b1 60
lb b1 b2 31.7u
cb b2 xi 4.7p
cc0 xo xi 3p

* load capacitors with pins, clock and flag loads
cxi xi 0 12p
cxo xo 0 12p
cclk clk 0 50f
cok osc_ok 0 10f

.save v(xi) v(xo) v(b1) v(clk) i(bdrive) i(vdd) i(vrefsupply)

* static devices are not evaluated again while their terminals hold still. the clock's
* edges take a fraction of a 1 ns step, and the duty is read between the simulator's own
* time points, so the truncation error is held tight (trtol=1): at the default the duty read
* 48.6 to 48.8% at tt where steps of 0.1 ns give 50.2%, whether bypass was on or off, and
* trtol=1 reads 50.3% for twice the run time. when cold at high supply the run is given
* breakpoints 1 to 2.5 ns after each zero crossing of the source, where the squarer switches
* (see the flag bench)
.option bypass=1 trtol=1
vedges edges 0 pulse(0 1 1n 0.5n 0.5n 0.5n 1)
redges edges 0 1k

* rsweep=1 (make curves) goes on from the steady amplitude to r(a) at five amplitudes from
* 1.0 down to 0.15 v, for the datasheet's curve
.param rsweep=0
vsweep sweep 0 {rsweep}
rsweep sweep 0 1k


.control
set num_threads=1

let half = @vlevel[dc]/2
set half = $&half
if $temp < 0
  if half > 0.95
    alter @vedges[pulse] = [ 0 1 1n 0.5n 0.5n 0.5n 31.25n ]
  end
end

* one transient, stopped every 3 us. the fundamentals come from the last 2 us (32 cycles)
* of each segment on a 1 ns grid, and the branch inductance and the amplitude are altered
* between segments, so xi's dc carries on from one setting to the next. it settles with
* 7 to 10 us over the corners (rf against the 4.7 pf source and 12 pf at xi, divided by one
* plus the amplifier's dc gain of about 0.8 at this swing, and against c0 and the branch's
* 4.7 pf, which move with both pins), so 36 to 45 us pass before xi - xo is under 2 mv
set segments = 54
set tran_stop = 165u
let sweep_on = @vsweep[dc] gt 0.5
set sweep_on = $&sweep_on
if $sweep_on = 1
  set segments = 114
  set tran_stop = 345u
end
set phase = 0
set sweep_k = 0
set sweep_steps = 0
set segment = 3e-6
set done = 0
set seg = 0
set points = 0
set a_list = ( )
set r_list = ( )
set q_list = ( )
set lval = 31.7e-6
set aset = 0.63
set q_slope = 45
set r_slope = -150
set l_last = 0
set q_last = 0
set a_changed = 1
set disturbed = 1
set a_prev = 0
set r_prev = 0
set xi_last = 0
set diff_last = 0

* xi's dc must sit within 2 mv of xo's, where what is left of its settling moves r by about
* 0.1 ohm and the amplitude by 0.1%
set dc_bound = 2

while $seg < $segments
  let t_stop = ($seg + 1)*$segment
  if $seg = 0
    stop when time > $&t_stop
    tran 1n $tran_stop 0 1n
    set run = $curplot
  else
    delete all
    stop when time > $&t_stop
    resume
  end
  setplot $run

  * the first four segments hold the start-up and the drive's ramp-in
  if $seg < 4
    let ns = $seg + 1
    set seg = $&ns
    continue
  end
  * duty from the clock's crossings of vdd/2, interpolated between the simulator's own
  * time points over the same 32 cycles: counting samples of a 1 ns grid resolved 0.8%
  let t_from = t_stop - 2u
  let npts = length(time)
  let ta = time[0, npts - 2]
  let tb = time[1, npts - 1]
  let ca = v(clk)[0, npts - 2]
  let cb = v(clk)[1, npts - 1]
  let lower = (ta + t_from + abs(ta - t_from))/2
  let upper_t = (tb + t_stop - abs(tb - t_stop))/2
  let inside = (upper_t - lower + abs(upper_t - lower))/2
  let above_a = ca gt $half
  let above_b = cb gt $half
  let crossing = abs(above_a - above_b)
  let upper = (ca + cb + abs(ca - cb))/2
  let share = above_a*above_b + crossing*(upper - $half)/(abs(cb - ca) + 1e-12)
  let duty = 100*mean(inside*share)/mean(inside)
  set duty = $&duty
  let window_ns = 1e9*mean(inside)*(npts - 1)
  set window_ns = $&window_ns

  linearize v(xi) v(xo) v(b1) v(clk) i(bdrive) i(vdd) i(vrefsupply)
  let i1 = floor(t_stop/1n + 0.5) - 1
  let i0 = i1 - 1999
  let w = 2*pi*16e6
  let t = time[i0,i1]
  let s = sin(w*t)
  let c = cos(w*t)
  let vx = v(xi)[i0,i1]
  let vo = v(xo)[i0,i1]
  let id = -i(bdrive)[i0,i1]
  let ibr = (vo - v(b1)[i0,i1])/60
  let va = 2*mean(vx*s)
  let vb = 2*mean(vx*c)
  let ia = 2*mean(id*s)
  let ib = 2*mean(id*c)
  let ba = 2*mean(ibr*s)
  let bb = 2*mean(ibr*c)
  let p = (vb*ib + va*ia)/2
  let q = (va*ib - vb*ia)/2
  let ib2 = ba*ba + bb*bb + 1e-30
  let r = 60 - 2*p/ib2
  let drive = 30*ib2*1e6
  let ampmeas = sqrt(va*va + vb*vb)

  * the quadrature left, against the power in the 60 ohm esr: the drive's own real power
  * passes through zero at the steady amplitude, so it can't be the yardstick
  let qrel = q/(30*ib2)
  let xi_dc = mean(vx)
  let diff = 1000*(xi_dc - mean(vo))
  let branch_mean = mean(ibr)*1e6
  let drift = 1000*(xi_dc - $xi_last)
  let idd = -1e6*mean(i(vdd)[i0,i1])
  let iref_ua = -1e6*mean(i(vrefsupply)[i0,i1])
  set idd = $&idd
  set iref_ua = $&iref_ua
  set xi_last = $&xi_dc
  set a = $&ampmeas
  set r = $&r
  set qrel = $&qrel
  set diff = $&diff
  set drive = $&drive
  set drift = $&drift
  set branch_mean = $&branch_mean
  destroy $curplot
  setplot $run
  echo "segment $seg: amplitude $a v, r $r ohm, quadrature $qrel, xi - xo dc $diff mv, lb $lval h"

  * xi's dc comes within 20 mv of xo's by segment 4 at every corner (the drive starts at
  * 10 us). still 200 mv away at segment 8 and closing by under 3% a segment, nothing holds
  * it (an open feedback resistor), and the run ends with no amplitude
  let stuck = (abs($diff) gt 200)*(abs($diff) gt 0.97*abs($diff_last))
  set diff_last = $diff
  if $seg >= 8
    if stuck > 0.5
      echo "xi's dc is still $diff mv from xo's at segment $seg: no amplitude"
      break
    end
  end

  * a window right after an amplitude step or a large inductance step still holds its
  * transient, so it closes the reactance but is not used for the amplitude
  let quiet = 1 - $disturbed

  * reactance: newton on ln(lb) against the quadrature. its slope is taken from the last
  * two segments only when the inductance moved enough for its own effect to outweigh the
  * slow drift of the dc, and the amplitude held
  let lnl = ln($lval)
  if $a_changed = 0
    let dl = lnl - ln($l_last)
    if abs(dl) > 0.003
      let slope = ($qrel - $q_last)/dl
      if slope > 10
        if slope < 200
          set q_slope = $&slope
        end
      end
    end
  end
  set l_last = $lval
  set q_last = $qrel
  let step = -$qrel/$q_slope
  let step = max(min(step, 0.03), -0.03)
  let lnew = exp(lnl + step)
  set lval = $&lnew
  set a_changed = 0
  let big = abs(step) gt 0.005
  set disturbed = $&big

  * amplitude: once the reactance is closed and the dc is near, a newton step on r(a)
  let closed = abs($qrel) lt 0.02
  let near = abs($diff) lt 20
  let searching = $phase eq 0
  if searching*quiet*closed*near > 0.5
    if $points > 0
      let da = $a - $a_prev
      if abs(da) > 0.005
        let slope = ($r - $r_prev)/da
        if slope < -50
          if slope > -400
            set r_slope = $&slope
          end
        end
      end
    end
    let converged = abs($r - 60) lt 0.2
    let settled = abs($diff) lt $dc_bound
    let fine = abs($qrel) lt 0.01
    if converged*settled*fine > 0.5
      set done = 1
    end
    let moved = abs($a - $a_prev) gt 0.001
    if $points = 0
      let moved = 1
    end
    if moved*(1 - converged) + $done > 0.5
      set a_list = ( $a_list $a )
      set r_list = ( $r_list $r )
      set q_list = ( $q_list $qrel )
      set a_prev = $a
      set r_prev = $r
      let np = $points + 1
      set points = $&np
    end
    if $done = 1
      set fig_a = $a
      set fig_r = $r
      set fig_diff = $diff
      set fig_drift = $drift
      set fig_window = $window_ns
      set fig_q = $qrel
      set fig_branch = $branch_mean
      set fig_drive = $drive
      set fig_duty = $duty
      set fig_l = $l_last
      set fig_seg = $seg
      set fig_idd = $idd
      set fig_iref = $iref_ua
      if $sweep_on = 0
        break
      end
      set phase = 1
      let anew = $aset*1.0/$a
      set aset = $&anew
      set a_changed = 1
      set disturbed = 1
    end
    if converged = 0
      let target = $a + (60 - $r)/$r_slope
      let target = max(min(target, $a + 0.1), $a - 0.1)
      let anew = $aset*target/$a
      set aset = $&anew
      set a_changed = 1
      set disturbed = 1
    end
  end

  * sweep: each amplitude is taken once it is within 1% of its target, the reactance is
  * closed and xi's dc is within 5 mv, or after twelve segments. until then the drive is
  * scaled by the ratio of the target to the amplitude at each segment
  set entering = $a_changed
  if $phase = 1
    let sweep_steps = $sweep_steps + 1
    set sweep_steps = $&sweep_steps
    let target = 1.0 - 0.2125*$sweep_k
    let on_target = abs($a/target - 1) lt 0.01
    let ready = quiet*on_target*(abs($qrel) lt 0.01)*(abs($diff) lt 5)*(1 - $entering)
    let ready = ready + ($sweep_steps ge 12)
    if ready < 0.5
      if on_target < 0.5
        let anew = $aset*target/$a
        set aset = $&anew
        set a_changed = 1
        set disturbed = 1
      end
    end
    if ready > 0.5
      echo "sweep_amplitude_v$sweep_k = $a"
      echo "sweep_r_ohm$sweep_k = $r"
      echo "sweep_quadrature$sweep_k = $qrel"
      echo "sweep_xi_xo_dc_mv$sweep_k = $diff"
      echo "sweep_segments$sweep_k = $sweep_steps"
      let nk = $sweep_k + 1
      set sweep_k = $&nk
      set sweep_steps = 0
      if $sweep_k = 5
        break
      end
      let target = 1.0 - 0.2125*$sweep_k
      let anew = $aset*target/$a
      set aset = $&anew
      set a_changed = 1
      set disturbed = 1
    end
  end
  alter lb = $lval
  alter vset dc = $aset
  let ns = $seg + 1
  set seg = $&ns
end

* figures at the segment where the amplitude was found, moved along r(a) to exactly 60 ohm
if $done = 1
  set a = $fig_a
  set r = $fig_r
  set diff = $fig_diff
  set drift = $fig_drift
  set window_ns = $fig_window
  set qrel = $fig_q
  set branch_mean = $fig_branch
  set drive = $fig_drive
  set duty = $fig_duty
  set l_last = $fig_l
  set seg = $fig_seg
  set idd = $fig_idd
  set iref_ua = $fig_iref
end
echo "segments_run = $seg"
echo "amplitude_points = $points"
echo "xi_xo_dc_mv = $diff"
echo "xi_dc_drift_mv = $drift"
echo "duty_window_ns = $window_ns"
echo "r_at_amplitude_ohm = $r"
echo "quadrature_final = $qrel"
echo "branch_mean_ua = $branch_mean"
let lb_uh = $l_last*1e6
echo "lb_uh = $&lb_uh"

* void unless xi's dc sits at xo's, as the feedback resistor alone holds it
let settled = abs($diff) lt $dc_bound
if $done*settled > 0.5
  let astar = $a + (60 - $r)/$r_slope
  let dstar = $drive*(astar/$a)^2
  echo "amplitude_v = $&astar"
  echo "drive_uw = $&dstar"
  let whole = abs($window_ns - 2000) lt 1
  if whole > 0.5
    echo "duty_pct = $duty"
  end

  * load capacitance and frequency in steady oscillation: the closed branch is the motional
  * arm's reactance there, so the load across it, c0 included, is 1/(w x). the bench crystal
  * (16.5 mh, 6 ff) is pulled to fs sqrt(1 + cm/cl). the quadrature left (under 1% of the
  * esr's power) leaves under 0.6 ohm of x, about 0.2 ppm.
  * trapezoidal steps of h make every capacitor and inductor act k = tan(w h/2)/(w h/2) times
  * larger at w (1.00084 at 1 ns), so the network's reactance is k times the simulated one and
  * the branch closes where k^2 w lb - 1/(w cb) is the real network's: 4.5 ohm, or 1.4 ppm,
  * above the plain formula. the run's steps are 1 ns away from the clock's edges
  let w = 2*pi*16e6
  let k = tan(w*0.5e-9)/(w*0.5e-9)
  let xb = k*k*w*$l_last - 1/(w*4.7e-12)
  let cl = 1/(w*xb)
  let fs = 1/(2*pi*sqrt(16.5e-3*6e-15))
  let fpull = fs*sqrt(1 + 6e-15/cl)
  let cl_pf = cl*1e12
  let f_mhz = fpull/1e6
  let f_ppm = 1e6*(fpull/16e6 - 1)
  echo "load_cap_pf = $&cl_pf"
  echo "clock_mhz = $&f_mhz"
  echo "clock_error_ppm = $&f_ppm"

  * supply current at the steady amplitude with the clock driving 50 ff, and the reference's
  * own current, from its separate supply
  echo "idd_ua = $idd"
  echo "iref_ua = $iref_ua"
end
echo "amplitude_found = $done"
set k = 0
foreach v $a_list
  echo "amplitude_v_step$k = $v"
  let nk = $k + 1
  set k = $&nk
end
set k = 0
foreach v $r_list
  echo "r_ohm_step$k = $v"
  let nk = $k + 1
  set k = $&nk
end
set k = 0
foreach v $q_list
  echo "quadrature_step$k = $v"
  let nk = $k + 1
  set k = $&nk
end
.endc
.end
