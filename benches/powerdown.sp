enable and power-down: EN falling while XI swings, then the supply current with EN low, code 16
.include top/luano_core.spice

* supply and reference ramp up in 2 us, as in the df bench. the reference has its own
* supply, so that VDD's current is the core's alone
vdd vdd 0 pwl(0 0 2u {vdd})
vrefsupply refsupply 0 pwl(0 0 2u {vdd})
rref refsupply iref 100meg

* two runs, picked by vphase. run 0: XI swings at 0.6 V from 5 us, EN falls at 16.015 us (in
* the middle of a clock high), rises at 18 us and falls again at 30.047 us (in the middle of a
* clock low). OSC_OK, and with it CLK, comes some 7 us after the bias (the comparator's arming
* delay), which sets the times. run 1: no swing, EN falls at 10 us and the reference stops at
* 60 us
vphase phase 0 0
vena ena 0 pwl(0 1 16.015u 1 16.016u 0 18u 0 18.001u 1 30.047u 1 30.048u 0)
venb enb 0 pwl(0 1 10u 1 10.001u 0)
biref refsupply iref i = 10u*min(max(time - 2u, 0)/1u, 1)*(1 - v(phase)*min(max(time - 60u, 0)/1u, 1))
benable enable 0 v = {vdd}*(v(phase)*v(enb) + (1 - v(phase))*v(ena))
renable enable en 1k

* code 16 through 1k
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

xcore vdd 0 iref xi xo clk osc_ok code0 code1 code2 code3 code4 en luano_core

* the sine reaches xi from 10 ohm through 100 pf, as in the flag bench, so xi's dc is the
* core's own. the crystal would go on ringing for milliseconds after EN falls, so the swing
* is held on through the whole first run
bdrive sine 0 v = 0.6*(1 - v(phase))*min(max(time - 5u, 0)/1u, 1)*sin(2*pi*16e6*time)
rdrive sine drive1 10
cdrive drive1 xi 100p

* load capacitors with pins, c0, clock and flag loads
cxi xi 0 12p
cxo xo 0 12p
cc0 xo xi 3p
cclk clk 0 50f
cok osc_ok 0 10f

.save v(clk) v(osc_ok) v(en) i(vdd)

* gear integration with reltol=1e-4: trapezoidal steps of 1 ns rang on a clock edge at ff,
* 85 c, 1.98 v and read a 1.6 ns runt, and gear at the default reltol let the squarer's enable
* latch jump to its other state between two 1 ns steps and read 1% pulses as the clock
* restarted at ff_cold; steps of 0.02 ns show neither, and neither does this setting
.option method=gear reltol=1e-4

.control
set num_threads=1
* run 0: edges around the two falls of EN and the restart, for the post script
tran 1n 32u 13u 1n
wrdata powerdown_edges.txt v(en) v(clk) v(osc_ok)
destroy all

* run 1: VDD's current with EN low over 10 us, with the reference flowing (40 us after EN
* fell) and stopped (40 us after it stopped)
reset
alter vphase dc = 1
tran 20n 110u 0 20n
meas tran idd_iref avg i(vdd) from=50u to=60u
meas tran idd_noiref avg i(vdd) from=100u to=110u
meas tran en_end find v(en) at=110u
let on_iref = -1e6*idd_iref
let on_noiref = -1e6*idd_noiref
let worst = max(on_iref, on_noiref)
echo "en_low_v = $&en_end"
echo "idd_off_iref_ua = $&on_iref"
echo "idd_off_no_iref_ua = $&on_noiref"
if en_end < 0.1
  echo "idd_off_ua = $&worst"
end
.endc
.end
