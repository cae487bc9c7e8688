* bench: squarer
* absent: duty_pct
* expect: clock_good 0 0
* expect: span_ns 1062.5 0.5
* a pulse lost in the measured periods voids the duty
.param offset=0.0927051 gap_from=2.3u gap_to=2.36u in_offset=0
.include stand_in/squarer_alone.spice
