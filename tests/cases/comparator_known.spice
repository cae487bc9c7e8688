* bench: comparator
* expect: rise_mv 2.0 0.02
* expect: fall_mv -2.0 0.02
* expect: hysteresis_mv 4.0 0.04
* expect: idd_ua 3.6 0.001
* a schmitt trigger with 4 mv of hysteresis about ref; the 0.01 mv/us ramp moves under a
* hundredth of a millivolt within the bench's 0.5 us steps
.param hyst=4m stuck=0
.include stand_in/comparator_alone.spice
