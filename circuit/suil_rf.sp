* SUIL RF core

.subckt suil_rf d gm ga vbc s x vss

* Main device, 24 units of the kit's RF device, two 1.2 um fingers each
* gm/ID near 5.5, where the kit's g3 is most negative, at 5 mA, 24 times the main replica.
* The RF model puts a fixed gate resistance of about 40 ohm on every device besides its fingers'
* own, so M1 is split into small units, each with its gate contacted at both ends.
XM1_1 x gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_2 x gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_3 x gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_4 x gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_5 x gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_6 x gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_7 x gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_8 x gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_9 x gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_10 x gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_11 x gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_12 x gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_13 x gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_14 x gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_15 x gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_16 x gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_17 x gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_18 x gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_19 x gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_20 x gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_21 x gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_22 x gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_23 x gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_24 x gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1

* Aux device in weak inversion, 10 units of two 5 um fingers
* A quarter of the width of the DAC's base replica, so that each tap of the string sets it at a
* fixed multiple of the replica's current density.
XMA_1 x ga s vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMA_2 x ga s vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMA_3 x ga s vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMA_4 x ga s vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMA_5 x ga s vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMA_6 x ga s vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMA_7 x ga s vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMA_8 x ga s vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMA_9 x ga s vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMA_10 x ga s vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1

* Cascode in moderate inversion, 13 units of four 10 um fingers
* Its drain-to-source wiring turns the third-order residue with the aux off towards quadrature,
* where the aux device cannot cancel it, so it is kept at 520 um.
XM2_1 d vbc x vss sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_2 d vbc x vss sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_3 d vbc x vss sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_4 d vbc x vss sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_5 d vbc x vss sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_6 d vbc x vss sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_7 d vbc x vss sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_8 d vbc x vss sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_9 d vbc x vss sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_10 d vbc x vss sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_11 d vbc x vss sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_12 d vbc x vss sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_13 d vbc x vss sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1

.ends suil_rf
