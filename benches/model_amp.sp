model parameters: the amplifier alone, drain current swept with xi biased through its own rf

vdd vdd 0 {vdd}
btemp temp 0 v = temper
rtemp temp 0 1meg

* the bench current reaches xo through a 0 v probe
iamp vdd feed dc 100u
rfeed vdd feed 100meg
vprobe feed xo 0
xamp xi xo 0 amp

.control
set num_threads=1
save i(vprobe) v(xi) v(xo) v(temp) @m.xamp.xm1.msky130_fd_pr__nfet_01v8[gm] @m.xamp.xm1.msky130_fd_pr__nfet_01v8[gds]
dc iamp 10u 250u 2.5u
let temp_c = v(temp)[0]
echo "temp_c = $&temp_c"

* current, gate voltage, gm and gds at each point
let n = length(i(vprobe))
let k = 0
while k < n
  let i = i(vprobe)[k]
  let vg = v(xi)[k]
  let vd = v(xo)[k]
  let gm = @m.xamp.xm1.msky130_fd_pr__nfet_01v8[gm][k]
  let gds = @m.xamp.xm1.msky130_fd_pr__nfet_01v8[gds][k]
  echo "amp $&i $&vg $&vd $&gm $&gds"
  let k = k + 1
end
echo "amp_points = $&n"
.endc
.end
