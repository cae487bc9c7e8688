* peakdet: ac-coupled peak follower and its offset replica
.subckt peakdet VDD VSS XI VBN PEAK REF EN

* chain current
* seven copies of the vbn diode's own 3.1/4 um in series, 1.24 to 1.34 uA over corners; a stack
* of narrower fingers drifted 7% between ss and ff against the diode
xm1a pbias VBN chain1 VSS sky130_fd_pr__nfet_01v8 w=3.1 l=4 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ vbn diode geometry
xm1b chain1 VBN chain2 VSS sky130_fd_pr__nfet_01v8 w=3.1 l=4 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ vbn diode geometry
xm1c chain2 VBN chain3 VSS sky130_fd_pr__nfet_01v8 w=3.1 l=4 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ vbn diode geometry
xm1d chain3 VBN chain4 VSS sky130_fd_pr__nfet_01v8 w=3.1 l=4 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ vbn diode geometry
xm1e chain4 VBN chain5 VSS sky130_fd_pr__nfet_01v8 w=3.1 l=4 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ vbn diode geometry
xm1f chain5 VBN chain6 VSS sky130_fd_pr__nfet_01v8 w=3.1 l=4 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ vbn diode geometry
xm1g chain6 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=3.1 l=4 nf=1 ad=0.899 as=0.899 pd=6.78 ps=6.78 $ vbn diode geometry
* lvt, because a standard pfet of this length needs 1.3 V of vsg at ss and -40 c and leaves the stack 0.3 V
xm5 pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 256 um2 each, 0.75 mV of offset sigma
xm6 top pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ 1:1 copy into the chain

* offset and follower level
xr1 top bias VSS sky130_fd_pr__res_high_po_1p41 l=383 $ 114 mV at tt, which centres the flag between its limits; 1.41 um wide, since the 0.35 um body moves 7% between ss and ff
* followers and their bias copies sit in isolated p-wells (deep n-well) with body on source, so the follower gain is near one
xm7 bias bias level level sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four copies at the follower density
xm8 bias bias level level sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four copies at the follower density
xm9 bias bias level level sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four copies at the follower density
xm10 bias bias level level sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four copies at the follower density
xr2 level VSS VSS sky130_fd_pr__res_high_po_0p35 l=327 $ level near 0.45 V for the comparator pair
* bias sees 0.5 Mohm through xr2 and xr3 feeds it the gate's swing; without this capacitor it
* carried 125 mV peak to peak at 200 mV of amplitude, and the replica rectified it into REF
xc4 bias VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, 6 mV peak to peak left

* input coupling
* the drawn gate node carries some 60 fF of wiring and device capacitance, which divided
* 0.25 pF's signal by 19% and raised the flag's threshold 12 mV at ss_hot; the bottom plate,
* with the larger parasitic, sits on xi
xc1 gate XI sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ 0.35 pF, so the follower sees about 85% of xi
xr3 bias gate VSS sky130_fd_pr__res_high_po_0p35 l=500 $ 500 kohm, high-pass near 1.2 MHz

* peak follower and hold
xm11 VDD gate PEAK PEAK sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in parallel, weak inversion; larger ones load the gate
xm12 VDD gate PEAK PEAK sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two in parallel, weak inversion; larger ones load the gate
xm13 PEAK VBN hold1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of six for 0.17 uA
xm14 hold1 VBN hold2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of six for 0.17 uA
xm15 hold2 VBN hold3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of six for 0.17 uA
xm16 hold3 VBN hold4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of six for 0.17 uA
xm17 hold4 VBN hold5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of six for 0.17 uA
xm18 hold5 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of six for 0.17 uA
xc2 PEAK VSS sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ 2.9 pF, 3 mV ripple at 16 MHz

* replica
* the replica runs at 2.5x the follower current density, so its extra nUT*ln(2.5) tracks the follower loss over temperature.
* four units, each on its own copy of the hold stack, so the replica's share of the offset sigma falls from 2.3 to 1.7 mV
xm19a VDD top REF REF sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 0.4x the two followers' width
xm19b VDD top REF REF sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 0.4x the two followers' width
xm19c VDD top REF REF sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 0.4x the two followers' width
xm19d VDD top REF REF sky130_fd_pr__nfet_01v8 w=3.2 l=0.5 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 0.4x the two followers' width
xm20a REF VBN replica1a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same stack as the hold
xm21a replica1a VBN replica2a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same stack as the hold
xm22a replica2a VBN replica3a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same stack as the hold
xm23a replica3a VBN replica4a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same stack as the hold
xm24a replica4a VBN replica5a VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same stack as the hold
xm25a replica5a VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same stack as the hold
xm20b REF VBN replica1b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same stack as the hold
xm21b replica1b VBN replica2b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same stack as the hold
xm22b replica2b VBN replica3b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same stack as the hold
xm23b replica3b VBN replica4b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same stack as the hold
xm24b replica4b VBN replica5b VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same stack as the hold
xm25b replica5b VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same stack as the hold
xm20c REF VBN replica1c VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same stack as the hold
xm21c replica1c VBN replica2c VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same stack as the hold
xm22c replica2c VBN replica3c VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same stack as the hold
xm23c replica3c VBN replica4c VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same stack as the hold
xm24c replica4c VBN replica5c VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same stack as the hold
xm25c replica5c VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same stack as the hold
xm20d REF VBN replica1d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same stack as the hold
xm21d replica1d VBN replica2d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same stack as the hold
xm22d replica2d VBN replica3d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same stack as the hold
xm23d replica3d VBN replica4d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same stack as the hold
xm24d replica4d VBN replica5d VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same stack as the hold
xm25d replica5d VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same stack as the hold
xc3 REF VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF against comparator kickback

* power-down
* with VBN off PEAK and REF would keep their charge and raise OSC_OK for microseconds after
* EN rises, so both are discharged, and the chain's top is pulled down so that the followers
* and the replica are off
xenable_p enable_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenable_n enable_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_pbias pbias EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stops xm5 and xm6
xoff_top top enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoff_peak PEAK enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2.9 pF in well under 1 us; its leak is far under the 0.17 uA hold sink
xoff_ref REF enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
