* bench: negres
* patch: amp_rf_open.patch
* absent: ohm
* absent: ohm_code0
* absent: ohm_code31
* absent: startup_load_cap_pf
* expect: operating_point_good 0 0
* the project's own cells with the feedback resistor left out: xi's dc is not set, so the
* operating point is void and no negative resistance may be printed
