* saturation-region low-voltage cascode mirror with dynamic biasing, pmos form
.subckt lvmirror VDD VSS IIN IOUT VBN LGA LGB LVA LVB LCA LCB EN

* mirror pair
xm1 IIN LGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=640 l=2 nf=32 ad=92.8 as=98.6 pd=649.3 ps=689.9 $ vdsat 0.14 v at 230 ua ss_cold
xm2 x LGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=640 l=2 nf=32 ad=92.8 as=98.6 pd=649.3 ps=689.9 $ 1:1 with m1

* level shifters at ib
* wide for weak inversion: vdsat near 0.08 v at ff, 85 c, where m1 leaves them vsg1 - vsd1 = 0.16 v
xms1 LGA LVB IIN VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=2 nf=16 ad=46.4 as=52.2 pd=324.6 ps=365.2 $ gm/id near 20 at 10 ua
xms2 y2 LVA x VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=2 nf=16 ad=46.4 as=52.2 pd=324.6 ps=365.2 $ matched to ms1

* ib r near the level shifter's veb, so that ms2's vsd, vsg - ib r, follows ms1's, vsg1 - vsd1
xr2 y2 LVA VSS sky130_fd_pr__res_high_po_0p35 l=10 $ 0.09 v at ib
xr1 LGB sg VSS sky130_fd_pr__res_high_po_0p35 l=10 $ same drop ahead of the gate-line sink

* output cascode
xm3 IOUT LCB x VDD sky130_fd_pr__pfet_01v8_lvt w=800 l=1 nf=40 ad=116 as=121.8 pd=811.6 ps=852.2 $ vsd - vdsat above 15 mv at 230 ua and vdd - 0.35 v, ff, 85 c

* ib sinks, four fingers each, interleaved in layout
* at l = 8 they carry 8.4 to 9.3 ua from vbn, against 10 ua in the 3.1/4 reference
xmb1 sg VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6.2 l=8 nf=4 ad=0.899 as=1.349 pd=7.36 ps=11.04 $ ib1 - ib2 reaches the output whole, so 50 um2 each
xmb2 LVA VBN VSS VSS sky130_fd_pr__nfet_01v8 w=6.2 l=8 nf=4 ad=0.899 as=1.349 pd=7.36 ps=11.04 $ same as xmb1

* gate line
* the gates of m1, m2 and m4 put about 25 pf on it, which holds the input loop at 65 deg or
* more against the pole at iin, so no capacitor is added; its wiring comes from the extracted layout

* bias generator at one sixteenth scale
* rule: w1 = w2 = w4 = w, w6 = w', w5/w' = 1 - (1 - sqrt(w5/w))^2, with w5/w = 0.4 and
* w5/w' = 0.865. m5 and m6 take l = 8 with widths scaled to keep w/l: at l = 2 the diode's
* dibl, at vsd5 = vsg5 against vsd6 near 0.1 v, raised vsd6 by a quarter over the rule

* replica of m1 senses ib + iin
xm4 d4 LGB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ w/16
xms41 s41 s41 d4 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ ms/16 at ib/16
xms42 nr LCB d4 VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=1 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ m3/16 carries iin/16

* ib/16 sinks, each a series stack of four ib fingers: a finger a quarter as wide is below
* the kit's least width, and 0.775 um fingers already stalled newton
xmb41a s41 VBN s41b VSS sky130_fd_pr__nfet_01v8 w=1.55 l=8 nf=1 ad=0.4495 as=0.22475 pd=3.68 ps=1.84
xmb41b s41b VBN s41c VSS sky130_fd_pr__nfet_01v8 w=1.55 l=8 nf=1 ad=0.22475 as=0.22475 pd=1.84 ps=1.84
xmb41c s41c VBN s41d VSS sky130_fd_pr__nfet_01v8 w=1.55 l=8 nf=1 ad=0.22475 as=0.22475 pd=1.84 ps=1.84
xmb41d s41d VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.55 l=8 nf=1 ad=0.22475 as=0.4495 pd=1.84 ps=3.68

* iin/16 copies at l = 2, which keeps 8 um2 of gate in each for matching
xmr nr nr VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmr5 b nr VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xmr6 LCA nr VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* saturated diode m5
xm5 b b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=64 l=8 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74 $ w5/16 = 0.025 w at four times l
xmb5a b VBN b5b VSS sky130_fd_pr__nfet_01v8 w=1.55 l=8 nf=1 ad=0.4495 as=0.22475 pd=3.68 ps=1.84
xmb5b b5b VBN b5c VSS sky130_fd_pr__nfet_01v8 w=1.55 l=8 nf=1 ad=0.22475 as=0.22475 pd=1.84 ps=1.84
xmb5c b5c VBN b5d VSS sky130_fd_pr__nfet_01v8 w=1.55 l=8 nf=1 ad=0.22475 as=0.22475 pd=1.84 ps=1.84
xmb5d b5d VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.55 l=8 nf=1 ad=0.22475 as=0.4495 pd=1.84 ps=3.68

* triode m6 sets the cascode source level
xm6 d6 b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=74 l=8 nf=4 ad=10.73 as=16.095 pd=75.16 ps=112.74 $ w'/16 = 0.0289 w at four times l
xms61 s61 s61 d6 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ msx1 at ib/16
xmb61a s61 VBN s61b VSS sky130_fd_pr__nfet_01v8 w=1.55 l=8 nf=1 ad=0.4495 as=0.22475 pd=3.68 ps=1.84
xmb61b s61b VBN s61c VSS sky130_fd_pr__nfet_01v8 w=1.55 l=8 nf=1 ad=0.22475 as=0.22475 pd=1.84 ps=1.84
xmb61c s61c VBN s61d VSS sky130_fd_pr__nfet_01v8 w=1.55 l=8 nf=1 ad=0.22475 as=0.22475 pd=1.84 ps=1.84
xmb61d s61d VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.55 l=8 nf=1 ad=0.22475 as=0.4495 pd=1.84 ps=3.68
xms62 LCA LCA d6 VDD sky130_fd_pr__pfet_01v8_lvt w=50 l=1 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ msx2 diode makes the m3 gate

* cascode gate bypass
* the large m5 and m6 gates slow the generator's path from the gate line to lca, and without
* this capacitor that path peaks near 10 mhz and takes the input loop to 25 deg at ss_cold
xcbypass VSS LCA VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=16 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ about 4 pf, inverted at every corner

* start-up sinks, gated off by the iin/16 path
* without them the iin/16 path can rest at zero current, with the m3 gate near vdd, m3 and ms42
* off and the gate line in triode. they switch off once nr conducts, because 1 ua left on would
* run m5, m6 and ms62 far denser than m4 and m3 at code 0
xmsw LCA det st VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmst st VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 ua while on
xmsw5 b det st5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmst5 st5 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same on m5, so m5 and m6 stay equal
xdet det nr VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ xmr/4, still far stronger than the pull-up once nr conducts
xpull det b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ m5/64, about 10 na up on det at ib/16 alone

* power-down
* with EN low the gate line, the cascode gate and the m5 diode are pulled to VDD, so every
* pmos of the mirror and its generator sits at vsg = 0; the dac sinks nothing meanwhile
xoff_gate LGB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ standard vt, so it leaks nothing onto the gate line while on
xoff_cascode LCB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
xoff_diode b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same
.ends
