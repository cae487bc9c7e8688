* bench: peakdet
* expect: threshold_mv 150.28 0.28
* expect: ref_v 0.65 0.001
* expect: idd_ua 1.8 0.001
* an ideal peak follower reaches ref where xi's amplitude is 150 mv. the first crest over it
* can be up to a cycle's ramp (0.31 mv) higher, and the droop of a tenth of a millivolt a cycle
* takes a little of that back. the 1 ns steps sample a crest up to (w 0.5 ns)^2/2 of it low
* (0.19 mv), which reads the amplitude that much higher, so the reading lies within 150.0 to
* 150.55 mv
.param thr=0.15
.include stand_in/peakdet_alone.spice
