* SUIL RF core, 0.8 V version

.subckt suil_rf_lv x1 d gm ga vbc2 s x2 vss

* Main device, 24 units of the kit's RF device, as in the 1.2 V core
XM1_1 x1 gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_2 x1 gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_3 x1 gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_4 x1 gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_5 x1 gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_6 x1 gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_7 x1 gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_8 x1 gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_9 x1 gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_10 x1 gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_11 x1 gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_12 x1 gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_13 x1 gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_14 x1 gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_15 x1 gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_16 x1 gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_17 x1 gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_18 x1 gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_19 x1 gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_20 x1 gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_21 x1 gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_22 x1 gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_23 x1 gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_24 x1 gm s vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1

* Aux device in weak inversion, 10 units, drain at x1 beside M1
XMA_1 x1 ga s vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMA_2 x1 ga s vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMA_3 x1 ga s vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMA_4 x1 ga s vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMA_5 x1 ga s vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMA_6 x1 ga s vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMA_7 x1 ga s vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMA_8 x1 ga s vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMA_9 x1 ga s vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1
XMA_10 x1 ga s vss sg13_lv_nmos w=10u l=0.13u ng=2 rfmode=1

* Common-gate stage, 13 units of four 10 um fingers
XM2_1 d vbc2 x2 vss sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_2 d vbc2 x2 vss sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_3 d vbc2 x2 vss sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_4 d vbc2 x2 vss sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_5 d vbc2 x2 vss sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_6 d vbc2 x2 vss sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_7 d vbc2 x2 vss sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_8 d vbc2 x2 vss sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_9 d vbc2 x2 vss sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_10 d vbc2 x2 vss sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_11 d vbc2 x2 vss sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_12 d vbc2 x2 vss sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_13 d vbc2 x2 vss sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1

.ends suil_rf_lv
