* bench: jitter
* expect: first_stage_gain 10.0 0.01
* expect: noise_first_stage_uv 57.43 0.3
* expect: noise_at_xi_uv 5.743 0.03
* expect: jitter_ps_at_0v3 0.1904 0.001
* a first stage of gain -10 whose output is 100 ohm into 0.1 pf, every other part noiseless:
* the output noise from 100 khz to 2 ghz is sqrt(4kTR) over a band cut at 15.9 ghz, 57.43 uv
* at 27 c; referred to xi through the gain of 10 it is 5.743 uv, and over the 30.2 mv/ns
* slew of a 0.3 v sine at 16 mhz it is 0.1904 ps
.subckt luano_core VDD VSS IREF XI XO CLK OSC_OK CODE0 CODE1 CODE2 CODE3 CODE4 EN
rref IREF VSS 100k noisy=0
rbias XI VSS 1meg noisy=0
rxo XO VSS 1meg noisy=0
rok OSC_OK VSS 1meg noisy=0
xsquare VDD VSS XI CLK squarer
.ends

.subckt squarer VDD VSS XI CLK
edrive drive VSS XI VSS -10
rn drive n1 100
cn n1 VSS 0.1p
rclk CLK VSS 1k noisy=0
.ends
