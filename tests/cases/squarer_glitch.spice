* bench: squarer
* absent: duty_pct
* expect: clock_good 0 0
* expect: span_ns 937.5 0.5
* a pulse split in two adds a rising edge, so the 16 periods end early and the duty is void
.param offset=0.0927051 gap_from=2.32u gap_to=2.33u in_offset=0
.include stand_in/squarer_alone.spice
