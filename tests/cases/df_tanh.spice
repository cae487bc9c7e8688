* bench: df
* expect: amplitude_v 0.5995 0.018
* expect: drive_uw 35.3 1.8
* expect: duty_pct 44.60 0.15
* expect: load_cap_pf 8.986 0.015
* expect: clock_error_ppm 63.30 0.5
* expect: idd_ua 150 0.5
* expect: iref_ua 10.008 0.01
* isat tanh(gm v/isat) with gm 2 ms and isat 92.8 ua has a describing function of 0.197 ms at
* 0.5995 v, where the two-node network gives 60 ohm; the motional current there is 1.085 ma
* (35.3 uw in 60 ohm), and a clock threshold 0.1 v above the dc gives 50 - asin(0.1/a)/pi, 44.60%
* at the 0.592 v of the last segment, which the duty is taken at. the network at that gm has
* -1107 ohm of reactance, so the load across the motional arm is 8.986 pf and the bench crystal
* runs 63.30 ppm above 16 mhz; the stand-in draws its 150 ua bias from vdd and the reference
* 10 ua plus 8 na in the bench's 100 mohm.
* the 2 mohm feedback resistor, which must bring xi up within the run once the supply ramps,
* loads the network and reads the amplitude about 1.3% low, inside the tolerance
.param isat=92.8u gm=2m clk_offset=0.1 flag_level=1.8 rfeed=2meg
.include stand_in/pierce_core.spice
