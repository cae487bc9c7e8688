* bench: amp
* absent: gm_ms
* expect: xo_v 0.1615 0.0005
* the same transconductance about 0.1 v holds the drain at 0.1615 v, below the bench's 0.2 v
* floor, so gm is void
.param gm=2m vgate=0.1 rfeed=500k cgd=50f cgs=100f
.include stand_in/amp_alone.spice
