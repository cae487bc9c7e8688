* bench: flag
* expect: flag_rise_mv 185.5 1
* expect: flag_fall_mv 105.6 1
* expect: flag_rise_mv_code0 185.5 1
* absent: flag_rise_mv_code16
* code 0 set by --at reaches the pins and names the figures; the other codes' thresholds are
* never read
.param code=0
.param rise0=0.185 fall0=0.105 rise16=0.15 fall16=0.13 rise31=0.16 fall31=0.12 rfeed=10meg
.include stand_in/flag_core.spice
