* bench: flag
* patch: amp_rf_open.patch
* absent: flag_rise_mv
* absent: flag_fall_mv
* expect: flag_rose_all 0 0
* expect: flag_fell_all 0 0
* the project's own cells with the feedback resistor left out: every operating point has xi's
* dc away from xo's, so no threshold may be printed
