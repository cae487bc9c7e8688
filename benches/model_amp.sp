model parameters: the amplifier alone, drain current swept with xi biased through its own rf

vdd vdd 0 {vdd}
btemp temp 0 v = temper
rtemp temp 0 1meg

* the bench current reaches xo through a 0 v probe
iamp vdd feed dc 100u
rfeed vdd feed 100meg
vprobe feed xo 0
xamp xi xo 0 amp

* 1 a ac into one pin at a time gives a column of the impedance matrix
ixi 0 xi dc 0 ac 0
ixo 0 xo dc 0 ac 0

.control
set num_threads=1

* gate and drain voltage against the current
save i(vprobe) v(xi) v(xo) v(temp)
dc iamp 10u 250u 5u
let temp_c = v(temp)[0]
echo "temp_c = $&temp_c"
let amps = i(vprobe)
let gates = v(xi)
let drains = v(xo)
set sweep = $curplot

* gm and gds at the pins at 16 mhz, where the core works: the device's own gm reads
* 0.2 to 0.4% above it
let n = length(amps)
let k = 0
while k < n
  let current = {$sweep}.amps[k]
  let gate = {$sweep}.gates[k]
  let drain = {$sweep}.drains[k]
  set point = "$&current $&gate $&drain"
  alter iamp dc = $&current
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
  let det = z11*z22 - z12*z21
  let gm = real(-z21/det + z12/det)
  let gds = real(z11/det - z12/det)
  echo "amp $point $&gm $&gds"
  destroy $inject_xi
  destroy $curplot
  setplot $sweep
  let k = k + 1
end
echo "amp_points = $&n"
.endc
.end
