* comparator: pmos pair with cross-coupled load for hysteresis
.subckt comparator VDD VSS PEAK REF VBN OSC_OK EN

* tail bias
xm1 pbias VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.62 l=4 nf=1 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 $ 2 uA copy
xm2 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide for headroom at 1.6 V
xm3 tail pbias VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA tail

* input pair
* lvt with body on source because the inputs sit near 0.5 V
xm4 left PEAK tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 160 um2: lvt matches at 10.9 mV um, so 10/1 um gave 4.7 mV sigma
xm5 right REF tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ same as xm4

* load with positive feedback
xm6 left left VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low vgs keeps the pair out of triode, 32 um2 for matching
xm7 right right VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ same as xm6
xm8 left right VSS VSS sky130_fd_pr__nfet_01v8 w=16.8 l=2 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 $ 1.05x the diode sets the hysteresis
xm9 right left VSS VSS sky130_fd_pr__nfet_01v8 w=16.8 l=2 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 $ 1.05x the diode sets the hysteresis

* single-ended output
xm10 stage left VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half the diode current
xm11 mirror right VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half the diode current
xm12 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up mirror
xm13 stage mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pull-up mirror

* stage keeper
* the stage node floats to about 0.4 VDD below 1 V of supply and the buffer reads it as high,
* so a weak bias sink holds it low until the pull-up mirror has current
xm14 stage VBN keep1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of four, 0.26 uA against the 1 uA pull-up
xm15 keep1 VBN keep2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of four, 0.26 uA against the 1 uA pull-up
xm16 keep2 VBN keep3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of four, 0.26 uA against the 1 uA pull-up
xm17 keep3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of four, 0.26 uA against the 1 uA pull-up

* output buffer
xm18 drive stage VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long l limits crowbar on a slow edge
* lvt pull-up so that drive follows the supply below 0.5 V, where a regular pfet leaks less than the nfet
xm19 drive stage VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long l limits crowbar on a slow edge
xm20 OSC_OK drive VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outleaks the pfet at low supply
xm21 OSC_OK drive VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ longer l for less leakage at low supply

* power-down and arming
* stage held low puts drive high and OSC_OK low whatever the pair does. it is held so while
* EN is low and for about 7 us after VBN comes up, because the detector's REF and PEAK start
* from zero together and REF, on four sink stacks, can pass under PEAK for half a microsecond
* at ss, -40 C before either settles: the arm node charges from a VBN copy once the bias is up,
* whether EN, the supply or the reference came last, and is discharged while EN is low
xenable_p enable_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenable_n enable_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_pbias pbias EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ tail off
xarm_sink1 arm_diode VBN arm_s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of four, about 0.26 uA, as the stage keeper
xarm_sink2 arm_s1 VBN arm_s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of four
xarm_sink3 arm_s2 VBN arm_s3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of four
xarm_sink4 arm_s3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of four
xarm_diode arm_diode arm_diode VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xarm_copy arm arm_diode VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=2 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 1:1, charges the arm capacitor
xarm_cap arm VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ about 2 pF, linear, so the delay is c v/i: 7 us at tt to the inverter's trip
xarm_reset arm enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties 2 pF in nanoseconds as EN falls
xready_p hold_off arm VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, to limit the crowbar while arm ramps through
xready_n hold_off arm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, to limit the crowbar while arm ramps through
xoff_stage stage hold_off VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ outpulls the 1 uA pull-up mirror

.ends
