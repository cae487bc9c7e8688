* squarer: ac-coupled self-biased inverter chain, XI sine to CLK, with a glitch-free enable
.subckt squarer VDD VSS XI CLK EN OK

* every standard nfet is 0.18 um long: at ff and -40 C, 0.15 um nfets made Newton fail at each
* clock edge and doubled the flag bench's run time there. the stage-3, footer and output nfets are
* 1.2 times wider to keep their drive

* coupling
xc1 XI in sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.40 pF, 0.45 pF at cap high, keeps XI load under 0.5 pF

* bias feed, about 1 Mohm in four segments
xr1 bias r1 VSS sky130_fd_pr__res_high_po_0p35 l=250 $ 1 Mohm with xc1 puts the corner near 0.35 MHz
xr2 r1 r2 VSS sky130_fd_pr__res_high_po_0p35 l=250 $ same
xr3 r2 r3 VSS sky130_fd_pr__res_high_po_0p35 l=250 $ same
xr4 r3 in VSS sky130_fd_pr__res_high_po_0p35 l=250 $ same

* trip point replica
* lvt keeps about 1 uA at the trip point at ss, -40 C, where standard devices of this length carry almost none.
xmpr bias bias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice wn for vm near vdd/2; l=4 halves the crowbar of l=2 and doubles the area for matching
xmnr bias bias foot_replica VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long and narrow, about 3 uA crowbar at tt
xfoot_replica foot_replica run VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ about 1 mV at the trip point, matched by xfoot1
xoff_bias bias run VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ power-down; its twin sits on n1

* first stage
* xmp1, xmn1, xfoot1 and xoff_n1 must stay identical to the replica and be placed next to it,
* because any vm offset between them moves the duty.
xmp1 n1 in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=4 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ copy of xmpr
xmn1 n1 in foot1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ copy of xmnr
xfoot1 foot1 run VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ copy of xfoot_replica
xoff_n1 n1 run VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds n1 high, so n3 is high and CLK low, while the chain is off

* second stage
xmp2 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same ratio as stage 1 so it trips near the same level
xmn2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width, light load on n1

* third stage
xmp3 n3 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum length for sharp edges
xmn3 n3 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.18 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 0.6 of the pmos width, at l=0.18

* output gate, CLK = not n3 while the sampled enable is high
* hold is the flip-flop's inverted output, so CLK can only start or stop on a full pulse
xgate_ph gate_mid hold VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ twice xmp4's old width, two in series
xgate_pc CLK n3 gate_mid VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ n3 next to the output for the fast edge
xgate_nc CLK n3 VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 50 fF edges under 0.3 ns
xgate_nh CLK hold VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.18 nf=1 ad=0.696 as=0.696 pd=5.38 ps=5.38

* clock enable: EN and OSC_OK (port OK), so CLK starts only once the amplitude is real and
* the input's bias has settled after EN rises, and stops when the flag falls
xok_n1 ok_b EN ok_mid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xok_n2 ok_mid OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xok_p1 ok_b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xok_p2 ok_b OK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoki_p wanted ok_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoki_n wanted ok_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* enable flip-flop, clocked as n3 rises, which is when CLK falls
* the clock enable is sampled by a master latch open while n3 is low and passed on by a slave
* open while n3 is high, so the sampled enable changes only while CLK is held low by n3
xck_p clock_b n3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xck_n clock_b n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xckb_p clock clock_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xckb_n clock clock_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* master
xma_tn wanted clock_b master VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xma_tp wanted clock master VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb_p master_b master VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmb_n master_b master VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmf_p master_fb master_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xmf_n master_fb master_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
xmk_tn master_fb clock master VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmk_tp master_fb clock_b master VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stored nodes get capacitance against the gates' charge as n3 switches. without it, a transient
* of 1 ns steps at ff, -40 C flipped the master as n3 rose, and CLK lost a pulse
xcap_master master VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ about 20 fF, several times the node's own

* slave
xsl_tn master_b clock slave VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsl_tp master_b clock_b slave VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq_p enabled slave VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xq_n enabled slave VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xh_p hold enabled VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xh_n hold enabled VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsk_tn hold clock_b slave VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slave keeper while n3 is low
xsk_tp hold clock slave VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcap_slave slave VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ same as the master's

* clear, once the clock enable has been low for about 0.25 us
* with no oscillation n3 may never rise, and the flip-flop would keep the chain running; the
* delay is over twice the 94 ns that the last full pulse can take to end after EN falls
xdelay wanted late VSS sky130_fd_pr__res_high_po_0p35 l=400 $ about 400 kohm
xdelay_cap VSS late VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 0.9 pF, inverted while late is high
* clear = nor(late, wanted): it waits for the delay only as the enable falls and lets go at once
* as it rises, so it never holds the master against a new enable
xclear_p1 clear_mid late VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xclear_p2 clear wanted clear_mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xclear_n1 clear late VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear_n2 clear wanted VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclearb_p clear_b clear VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclearb_n clear_b clear VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* the clear resets both latches, never the output gate, so its slow release changes nothing
* until n3 next rises
xreset_master master clear VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_slave slave clear_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* the chain runs while EN or the sampled enable is high, so the last pulse is never cut
xrun_p1 run_mid EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrun_p2 run_b enabled run_mid VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xrun_n1 run_b EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrun_n2 run_b enabled VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrun_ip run run_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrun_in run run_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends
