loop gain of the mirror's feedback loops and the dac's reference loop at codes 0, 16 and 31, double injection at each break
vdd vdd 0 {vdd}
iref vdd reference_drive 10u
rref vdd reference_drive 100meg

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

xdac vdd 0 reference_drive reference_line vbn iin code0 code1 code2 code3 code4 en dac
xmirror vdd 0 iin xo vbn gate_drive gate_line bias_drive bias_line cgate_drive cgate_line en lvmirror
xamp xi xo 0 amp
cxi xi 0 12p
cxo xo 0 12p
cc0 xo xi 3p
cwire_iin iin 0 50f
cwire_xo xo 0 80f
cwire_xi xi 0 80f

* probes: a voltage source from the loop's driving side to its receiving side, and a
* current source into the receiving side
vgate gate_line gate_drive dc 0 ac 0
igate 0 gate_line dc 0 ac 0
vbias bias_line bias_drive dc 0 ac 0
ibias 0 bias_line dc 0 ac 0
vcgate cgate_line cgate_drive dc 0 ac 0
icgate 0 cgate_line dc 0 ac 0
vreference reference_line reference_drive dc 0 ac 0
ireference 0 reference_line dc 0 ac 0

.control
set num_threads=1
let vddv = @vdd[dc]

* results live in variables, because every analysis opens a new plot
set worst = 1000
set crossings = 0
foreach loop gate bias cgate reference
  foreach code 0 16 31
    set cross_{$loop}_{$code} = 0
    set pm_{$loop}_{$code} = 1000
    set fu_{$loop}_{$code} = 0
  end
end

foreach code 0 16 31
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
  foreach loop gate bias cgate reference
    alter v$loop acmag = 1
    alter i$loop acmag = 0
    ac dec 20 1 10g
    let tv = -v({$loop}_drive)/v({$loop}_line)
    alter v$loop acmag = 0
    alter i$loop acmag = 1
    ac dec 20 1 10g
    let iv = i(v$loop)
    let ti = iv/(1 - iv)
    let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
    alter i$loop acmag = 0
    let tdb = db(t)
    let tph = 180*cph(t)/pi
    let dc_db = tdb[0]
    let peak = vecmax(tdb)
    set peak_{$loop}_{$code} = $&peak
    if dc_db > 0
      meas ac fu when tdb=0 fall=1
      meas ac phase_at find tph at=fu
      let pm = 180 + phase_at
      let fu_mhz = fu/1e6
      echo "$loop loop, code $code: $&dc_db db at dc, unity gain at $&fu_mhz mhz, phase margin $&pm deg"
      set cross_{$loop}_{$code} = 1
      set pm_{$loop}_{$code} = $&pm
      set fu_{$loop}_{$code} = $&fu_mhz
      let w = $worst
      if pm < w
        set worst = $&pm
      end
      let nc = $crossings + 1
      set crossings = $&nc
    else
      echo "$loop loop, code $code: $&dc_db db at dc, $&peak db at most, no unity-gain crossing"
    end
    destroy all
  end
end

* the input loop and the reference loop must cross unity at every code, so fewer crossings
* void the margin
let gate_crossings = $cross_gate_0 + $cross_gate_16 + $cross_gate_31
let reference_crossings = $cross_reference_0 + $cross_reference_16 + $cross_reference_31
if gate_crossings = 3
  if reference_crossings = 3
    echo "phase_margin_deg = $worst"
  end
end
echo "loops_crossing = $crossings"

let unity_gate = vector(3)
let unity_gate[0] = $fu_gate_0
let unity_gate[1] = $fu_gate_16
let unity_gate[2] = $fu_gate_31
let unity_gate_max = vecmax(unity_gate)
echo "gate_loop_unity_max_mhz = $&unity_gate_max"

if reference_crossings = 3
  let margins = vector(3)
  let margins[0] = $pm_reference_0
  let margins[1] = $pm_reference_16
  let margins[2] = $pm_reference_31
  let unity = vector(3)
  let unity[0] = $fu_reference_0
  let unity[1] = $fu_reference_16
  let unity[2] = $fu_reference_31
  let margin_min = vecmin(margins)
  let unity_max = vecmax(unity)
  echo "reference_loop_margin_deg = $&margin_min"
  echo "reference_loop_unity_max_mhz = $&unity_max"
end

let peaks_gate = vector(3)
let peaks_gate[0] = $peak_gate_0
let peaks_gate[1] = $peak_gate_16
let peaks_gate[2] = $peak_gate_31
let peaks_bias = vector(3)
let peaks_bias[0] = $peak_bias_0
let peaks_bias[1] = $peak_bias_16
let peaks_bias[2] = $peak_bias_31
let peaks_cgate = vector(3)
let peaks_cgate[0] = $peak_cgate_0
let peaks_cgate[1] = $peak_cgate_16
let peaks_cgate[2] = $peak_cgate_31
let peak_gate = vecmax(peaks_gate)
let peak_bias = vecmax(peaks_bias)
let peak_cgate = vecmax(peaks_cgate)
echo "gate_loop_peak_db = $&peak_gate"
echo "bias_loop_peak_db = $&peak_bias"
echo "cgate_loop_peak_db = $&peak_cgate"
.endc
.end
