* bench: peakdet
* absent: threshold_mv
* absent: ref_v
* ref 300 mv over the gate's level is never reached by the ramp's 230 mv, so no threshold
.param thr=0.3
.include stand_in/peakdet_alone.spice
