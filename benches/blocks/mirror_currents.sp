SUIL bias mirror branch currents

.include circuit/suil_mirror.sp
.option method=gear reltol=1e-4

* Supplies, reference and enable
Vdd vdd 0 {vdd}
Iref 0 iref 50u
Ven bias_en 0 {vdd}
Venb bias_en_b 0 0

XMIR iref vbm vbc vtop vbase bias_en bias_en_b vdd 0 suil_mirror

* Load the outputs as the ratio testbench does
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
Cvbc vbc 0 20p
XRstring vtop vbase 0 rppd w=1u l=372u b=0

.control
set num_threads=1
op

* Print each branch's drain current in uA
let nref_bottom_ua = abs(@n.xmir.xnref_bottom.nsg13_lv_nmos[ids])*1e6
echo "nref_bottom_ua = $&nref_bottom_ua"
let nref_top_ua = abs(@n.xmir.xnref_top.nsg13_lv_nmos[ids])*1e6
echo "nref_top_ua = $&nref_top_ua"
let nsink_bottom_ua = abs(@n.xmir.xnsink_bottom.nsg13_lv_nmos[ids])*1e6
echo "nsink_bottom_ua = $&nsink_bottom_ua"
let nsink_top_ua = abs(@n.xmir.xnsink_top.nsg13_lv_nmos[ids])*1e6
echo "nsink_top_ua = $&nsink_top_ua"
let mreplica_ua = abs(@n.xmir.xmreplica.nsg13_lv_nmos[ids])*1e6
echo "mreplica_ua = $&mreplica_ua"
let mbase_ua = abs(@n.xmir.xmbase.nsg13_lv_nmos[ids])*1e6
echo "mbase_ua = $&mbase_ua"
let mtop_ua = abs(@n.xmir.xmtop.nsg13_lv_nmos[ids])*1e6
echo "mtop_ua = $&mtop_ua"
let nvclamp_top_ua = abs(@n.xmir.xnvclamp_top.nsg13_lv_nmos[ids])*1e6
echo "nvclamp_top_ua = $&nvclamp_top_ua"
let nvclamp_switch_ua = abs(@n.xmir.xnvclamp_switch.nsg13_lv_nmos[ids])*1e6
echo "nvclamp_switch_ua = $&nvclamp_switch_ua"
let pdiode_ua = abs(@n.xmir.xpdiode.nsg13_lv_pmos[ids])*1e6
echo "pdiode_ua = $&pdiode_ua"
let pfeed_ua = abs(@n.xmir.xpfeed.nsg13_lv_pmos[ids])*1e6
echo "pfeed_ua = $&pfeed_ua"
let pbase_ua = abs(@n.xmir.xpbase.nsg13_lv_pmos[ids])*1e6
echo "pbase_ua = $&pbase_ua"
let ptop_ua = abs(@n.xmir.xptop.nsg13_lv_pmos[ids])*1e6
echo "ptop_ua = $&ptop_ua"
let m1_ma = -i(vdrain1)*1e3
let supply_ua = -i(vdd)*1e6
echo "m1_ma = $&m1_ma"
echo "supply_ua = $&supply_ua"
.endc
.end
