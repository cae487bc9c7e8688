* bench: amp
* patch: amp_rf_open.patch
* absent: gm_ms
* the project's own amplifier with its feedback resistor left out: nothing sets xi's dc, the
* drain's operating point ends below the bench's 0.2 v floor, and gm is void
