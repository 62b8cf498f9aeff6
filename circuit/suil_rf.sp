* SUIL RF core

.subckt suil_rf d gm ga vbc s vss

* Main device at gm/ID near 5.5, where the kit's g3 is most negative.
* 48 fingers of 1.2 um carry 5 mA, 24 times the two-finger replica in suil_mirror.
XM1 x gm s vss sg13_lv_nmos w=57.6u l=0.13u ng=48

* Aux device in deep weak inversion, a quarter of its replica in suil_mirror, so the
* code range spans about 3 to 50 uA and its g3 rises over every code.
XMA x ga s vss sg13_lv_nmos w=100u l=0.13u ng=20

* Cascode in moderate inversion, which holds x high and still, so M1's drain adds little
* distortion and keeps 100 mV over VDsat at ss, -40 C and 1.08 V
XM2 d vbc x vss sg13_lv_nmos w=640u l=0.13u ng=256

.ends suil_rf
