* bench: flag
* expect: flag_rise_mv 160.5 1
* expect: flag_fall_mv 110.6 1
* expect: flag_fall_mv_code31 110.6 1
* absent: flag_fall_mv_code16
* code 31 likewise, with the stand-in's other thresholds further out
.param code=31
.param rise0=0.15 fall0=0.13 rise16=0.18 fall16=0.14 rise31=0.16 fall31=0.11 rfeed=10meg
.include stand_in/flag_core.spice
