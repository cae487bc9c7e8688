* bench: amp
* absent: gm_ms
* expect: xo_v 3.117 0.002
* expect: xi_v 0.0031 0.0002
* the feedback resistor left open: xo rises to its clamp (1.8 v plus 1.32 ma through 1 kohm)
* and xi stays near vss behind the 1 tohm leak, so xi's dc is far from xo's and gm is void
.param gm=2m vgate=0.6 rfeed=1e15 cgd=50f cgs=100f
.include stand_in/amp_alone.spice
