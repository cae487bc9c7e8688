* bench: flag
* absent: flag_rise_mv
* absent: flag_fall_mv
* absent: flag_rise_mv_code16
* expect: operating_point_good_code16 0 0
* expect: flag_rose_all 0 0
* expect: flag_fell_all 0 0
* the flag_known core with its feedback resistor left open: xi's dc leaks to vss while xo
* sits at vdd/2, so every operating point is void, no transient is run and no threshold may
* be printed
.param rise0=0.17 fall0=0.13 rise16=0.17 fall16=0.13 rise31=0.17 fall31=0.13 rfeed=1e15
.include stand_in/flag_core.spice
