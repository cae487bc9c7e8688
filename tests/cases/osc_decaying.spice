* bench: osc
* absent: growth_pct
* expect: running 0 0
* a linear 0.1 ms transconductance gives about 30 ohm, under the 60 ohm esr, so the kick's
* ring decays although the clock and the flag run: no growth figure may be printed
.param isat=1 gm=0.1m clk_offset=0 flag_level=1.8 rfeed=10meg
.include stand_in/pierce_core.spice
