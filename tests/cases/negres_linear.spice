* bench: negres
* expect: ohm 567.46 1.0
* expect: reactance_ohm -1262.2 2.0
* expect: startup_load_cap_pf 7.881 0.02
* expect: startup_clock_error_ppm 110.1 2.0
* an ideal 2 ms transconductance with 12, 12 and 3 pf gives
* gm c1 c2/((gm c0)^2 + w^2 (c0 c1 + c0 c2 + c1 c2)^2) = 567.46 ohm at 16 mhz. the two-node
* network solved with the 10 mohm feedback resistor gives a reactance of -1262.2 ohm, so the
* motional arm sees 7.881 pf, not the 9 pf of c0 beside the two loads in series, and the bench
* crystal (16.5 mh, 6 ff, 15.995 mhz in series) runs 110.1 ppm above 16 mhz
.param isat=1 gm=2m clk_offset=0 flag_level=1.8 rfeed=10meg
.include stand_in/pierce_core.spice
