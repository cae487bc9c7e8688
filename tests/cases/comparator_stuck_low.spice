* bench: comparator
* absent: rise_mv
* absent: hysteresis_mv
* a flag that never rises voids the thresholds
.param hyst=4m stuck=1
.include stand_in/comparator_alone.spice
