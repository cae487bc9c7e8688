model parameters: the amplifier alone, drain current over a grid of gate and drain voltages

vgate xi 0 0.5
vdrain xo 0 0
xamp xi xo 0 amp

.control
set num_threads=1

* the current into the cell at both pins is the drain current, rf's own current cancelling
let count = 0
foreach gate 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6
  alter vgate dc = $gate
  save i(vgate) i(vdrain) v(xo)
  dc vdrain 0 1.6 0.05
  let current = -i(vdrain) - i(vgate)
  let k = 0
  while k < length(current)
    let drain = v(xo)[k]
    let value = current[k]
    echo "triode $gate $&drain $&value"
    let k = k + 1
    let count = count + 1
  end
  destroy all
end
echo "triode_points = $&count"
.endc
.end
