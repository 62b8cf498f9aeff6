* SUIL RF core

.subckt suil_rf d gm ga vbc s vss

* Main device at gm/ID near 5.5, where the kit's g3 is most negative.
* 48 fingers of 1.2 um carry 5 mA, 24 times the two-finger replica in suil_mirror.
XM1 x gm s vss sg13_lv_nmos w=57.6u l=0.13u ng=48

* Aux device in weak inversion, a quarter of the width of the DAC's base replica, so that
* each tap of the string sets it at a fixed multiple of the replica's current density.
XMA x ga s vss sg13_lv_nmos w=100u l=0.13u ng=20

* Cascode in moderate inversion, 208 fingers of 2.5 um
* Its drain-to-source wiring in the drawn core adds about 60 fF from d to x, and that coupling
* turns the third-order residue with the aux off towards quadrature, where the aux device cannot
* cancel it. At 640 um the extracted core gave 3.6 dB of IIP3 over aux off at tt, and at 520 um
* it gives 10 dB, at the cost of about 14 mV of M1's headroom at ss, -40 C and 1.08 V.
XM2 d vbc x vss sg13_lv_nmos w=520u l=0.13u ng=208

.ends suil_rf
