* bench: df
* patch: amp_rf_open.patch
* absent: amplitude_v
* absent: drive_uw
* absent: duty_pct
* absent: load_cap_pf
* absent: idd_ua
* expect: amplitude_found 0 0
* the project's own cells with the feedback resistor left out: xi's dc stays far from xo's,
* so the run stops early with no amplitude, and no figure may be printed
