* bench: df
* expect: amplitude_v 0.5995 0.018
* expect: sweep_amplitude_v2 0.575 0.006
* expect: sweep_r_ohm2 61.70 0.6
* expect: sweep_amplitude_v3 0.3625 0.004
* expect: sweep_r_ohm3 97.49 3.0
* the tanh stand-in of df_tanh with the r(a) sweep on. at 0.577 and 0.365 v the describing
* function of isat tanh(gm v/isat) in the two-node network with the 2 mohm feedback resistor
* gives 61.70 and 97.49 ohm. away from the 60 ohm crossing the drive at xi carries part of
* the power, so the bench's r reads low (1.7% at 0.365 v here, 17% at 0.15 v), and only the
* points near the crossing are held tight
.param isat=92.8u gm=2m clk_offset=0.1 flag_level=1.8 rfeed=2meg rsweep=1
.include stand_in/pierce_core.spice
