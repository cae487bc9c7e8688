* bench: squarer
* absent: duty_pct
* expect: operating_point_good 0 0
* in 5 mV away from bias at the operating point runs no transient
.param offset=0 gap_from=1 gap_to=1 in_offset=5m
.include stand_in/squarer_alone.spice
