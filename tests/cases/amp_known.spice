* bench: amp
* expect: gm_ms 1.998 0.0005
* expect: xo_v 0.6615 0.0005
* expect: xi_v 0.6615 0.0005
* expect: gap_mv 0 0.001
* expect: cgd_ff 50 0.2
* expect: cin_ff 150 0.2
* an ideal 2 ms transconductance about 0.6 v sinks the 123 ua with xo at 0.6615 v, and xi
* follows it through the 500 kohm resistor. the short at xo takes gm less 1/rf, 1.998 ms, with
* cgd's 50 ff as its imaginary part, and xi sees cgd and cgs, 150 ff
.param gm=2m vgate=0.6 rfeed=500k cgd=50f cgs=100f
.include stand_in/amp_alone.spice
