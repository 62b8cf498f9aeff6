* Passive mixer load

* Two 20/0.13 um switches joined at rfout, one held on and one off, each into 500 ohm.
* The on switch is nonlinear because its source rides on its 500 ohm load.
.subckt suil_mixer_load rfout vss
XMon rfout gate_on out_on vss sg13_lv_nmos w=20u l=0.13u ng=4
Von gate_on vss 1.2
Ron out_on vss 500
XMoff rfout gate_off out_off vss sg13_lv_nmos w=20u l=0.13u ng=4
Voff gate_off vss 0
Roff out_off vss 500
.ends suil_mixer_load
