SUIL bias mirror ratio into the main device
.include circuit/suil_mirror.sp
.option method=gear reltol=1e-4

* Supplies, reference and enable
Vdd vdd 0 {vdd}
Iref 0 iref 50u
Ven bias_en 0 {vdd}
Venb bias_en_b 0 0

XMIR iref vbm vbc vtop vbase bias_en bias_en_b vdd 0 suil_mirror

* M1 behind its gate resistor, drain at 0.5 V
* M1 is the core's 24 RF units of two 1.2 um fingers each.
XRgate vbm gate1 0 rppd w=1u l=38.6u b=0
Vdrain1 drain1 0 0.5
XM1_1 drain1 gate1 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_2 drain1 gate1 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_3 drain1 gate1 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_4 drain1 gate1 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_5 drain1 gate1 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_6 drain1 gate1 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_7 drain1 gate1 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_8 drain1 gate1 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_9 drain1 gate1 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_10 drain1 gate1 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_11 drain1 gate1 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_12 drain1 gate1 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_13 drain1 gate1 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_14 drain1 gate1 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_15 drain1 gate1 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_16 drain1 gate1 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_17 drain1 gate1 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_18 drain1 gate1 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_19 drain1 gate1 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_20 drain1 gate1 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_21 drain1 gate1 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_22 drain1 gate1 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_23 drain1 gate1 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XM1_24 drain1 gate1 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1

* Cascode gate bypass
Cvbc vbc 0 20p

* DAC string as one rppd of its total length, 31 segments of 12 um
XRstring vtop vbase 0 rppd w=1u l=372u b=0

.control
set num_threads=1
op
let m1_ratio = -i(vdrain1)/50e-6
let vbc_drop_mv = (v(vdd)-v(vbc))*1e3
let dac_span_mv = (v(vtop)-v(vbase))*1e3
echo "m1_ratio = $&m1_ratio"
echo "vbc_drop_mv = $&vbc_drop_mv"
echo "dac_span_mv = $&dac_span_mv"
.endc
.end
