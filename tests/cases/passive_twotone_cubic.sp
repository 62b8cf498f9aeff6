Passive two-tone with a cubic load

* Tones of -35 dBm available each from a 50 ohm source
V1 tone1 0 dc 0 sin(0 11.2468m 2.40g)
V2 tone2 tone1 dc 0 sin(0 11.2468m 2.48g)
Rs tone2 in 50

* L match from 50 ohm up to the 200 ohm load
L1 in out 5.65n
C1 out 0 0.565p
Rload out 0 200

* Cubic shunt current for IM3 near -90 dBc
* The cube is written as a product because ngspice's power operator
* does not keep the sign of a negative base.
.param g3=3.2m
Bcubic out 0 i={g3}*v(out)*v(out)*v(out)

* The settings file is written beside the deck from suil/twotone.py,
* so the deck runs only in a folder prepared that way.
.include twotone_settings.inc

.control
set filetype=binary
run
write passive_twotone_cubic.raw v(in) v(out)
.endc

.end
