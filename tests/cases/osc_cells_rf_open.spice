* bench: osc
* patch: amp_rf_open.patch
* absent: growth_pct
* expect: operating_point_good 0 0
* the project's own cells with the feedback resistor left out: xi's dc is away from xo's at
* the operating point, so nothing is run and no growth figure may be printed
