* bench: squarer
* expect: duty_pct 40.0 0.02
* expect: edges 32 1
* expect: idd_ua 18.9 0.01
* expect: clock_good 1 0
* a threshold 0.3 sin(pi/10) above the sine's centre gives a duty of 40%
.param offset=0.0927051 gap_from=1 gap_to=1 in_offset=0
.include stand_in/squarer_alone.spice
