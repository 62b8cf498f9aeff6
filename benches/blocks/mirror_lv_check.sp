SUIL bias mirror block check, 0.8 V version

.include circuit/suil_mirror_lv.sp
.include circuit/suil_dac.sp
.option method=gear reltol=1e-4

* Set the supplies and reference
* The DAC has its own source, so the mirror's current is read alone.
Vdd_d vdd_d 0 {vdd_d}
Vdac vdac 0 {vdd_d}
Iref 0 iref 50u

* Hold en high for the operating point and drop it at 100 ns
Ven bias_en 0 PWL(0 {vdd_d} 100n {vdd_d} 100.1n 0)
Venb bias_en_b 0 PWL(0 0 100n 0 100.1n {vdd_d})

XMIR iref vbm vbc2 vtop vbase bias_en bias_en_b vdd_d 0 suil_mirror_lv

* Add the bypasses of suil_lna_lv
XCbm vbm 0 cap_cmim w=36.5u l=36.5u
XCbc2 vbc2 0 cap_cmim w=115.5u l=115.5u

* Add the DAC at code 16
XDAC vtop vbase 0 0 0 0 vdac vdac vdac vdac vdac 0 vaux vdac 0 suil_dac

* Add M1 behind Rbm, drain 30 mV below the RF supply
XRbm vbm gate1 0 rppd w=1u l=38.6u b=0
Vdrain1 drain1 0 {vdd-0.03}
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

* Add M2, source 25 mV above vss and drain at the RF supply
Vdrain2 drain2 0 {vdd}
Vx2 x2 0 25m
XM2_1 drain2 vbc2 x2 0 sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_2 drain2 vbc2 x2 0 sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_3 drain2 vbc2 x2 0 sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_4 drain2 vbc2 x2 0 sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_5 drain2 vbc2 x2 0 sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_6 drain2 vbc2 x2 0 sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_7 drain2 vbc2 x2 0 sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_8 drain2 vbc2 x2 0 sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_9 drain2 vbc2 x2 0 sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_10 drain2 vbc2 x2 0 sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_11 drain2 vbc2 x2 0 sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_12 drain2 vbc2 x2 0 sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1
XM2_13 drain2 vbc2 x2 0 sg13_lv_nmos w=40u l=0.13u ng=4 rfmode=1

.control
set num_threads=1
op

* Print the enabled currents and bias voltages
let m1_ma = -i(vdrain1)*1e3
let m2_ma = -i(vdrain2)*1e3
let replica_ua = abs(@n.xmir.xmreplica.nsg13_lv_nmos[ids])*1e6
let replica2_ua = (abs(@n.xmir.xmreplica2_west.nsg13_lv_nmos[ids])+abs(@n.xmir.xmreplica2_east.nsg13_lv_nmos[ids]))*1e6
let sink_ua = abs(@n.xmir.xpdiode.nsg13_lv_pmos[ids])*1e6
let supply_ma = -i(vdd_d)*1e3
let vbm_mv = v(vbm)*1e3
let vbc2_mv = v(vbc2)*1e3
let vbase_mv = v(vbase)*1e3
let vtop_mv = v(vtop)*1e3
echo "m1_ma = $&m1_ma"
echo "m2_ma = $&m2_ma"
echo "replica_ua = $&replica_ua"
echo "replica2_ua = $&replica2_ua"
echo "sink_ua = $&sink_ua"
echo "supply_ma = $&supply_ma"
echo "vbm_mv = $&vbm_mv"
echo "vbc2_mv = $&vbc2_mv"
echo "vbase_mv = $&vbase_mv"
echo "vtop_mv = $&vtop_mv"

* Take each device's VDS over VDsat in mV
let h_nref_bottom = (@n.xmir.xnref_bottom.nsg13_lv_nmos[vds]-@n.xmir.xnref_bottom.nsg13_lv_nmos[vdss])*1e3
let h_nref_top = (@n.xmir.xnref_top.nsg13_lv_nmos[vds]-@n.xmir.xnref_top.nsg13_lv_nmos[vdss])*1e3
let h_nsink_bottom = (@n.xmir.xnsink_bottom.nsg13_lv_nmos[vds]-@n.xmir.xnsink_bottom.nsg13_lv_nmos[vdss])*1e3
let h_nsink_top = (@n.xmir.xnsink_top.nsg13_lv_nmos[vds]-@n.xmir.xnsink_top.nsg13_lv_nmos[vdss])*1e3
let h_mreplica = (@n.xmir.xmreplica.nsg13_lv_nmos[vds]-@n.xmir.xmreplica.nsg13_lv_nmos[vdss])*1e3
let h_mbase = (@n.xmir.xmbase.nsg13_lv_nmos[vds]-@n.xmir.xmbase.nsg13_lv_nmos[vdss])*1e3
let h_mtop = (@n.xmir.xmtop.nsg13_lv_nmos[vds]-@n.xmir.xmtop.nsg13_lv_nmos[vdss])*1e3
let h_mreplica2 = (@n.xmir.xmreplica2_west.nsg13_lv_nmos[vds]-@n.xmir.xmreplica2_west.nsg13_lv_nmos[vdss])*1e3
let h_pdiode = (abs(@n.xmir.xpdiode.nsg13_lv_pmos[vds])-abs(@n.xmir.xpdiode.nsg13_lv_pmos[vdss]))*1e3
let h_pfeed = (abs(@n.xmir.xpfeed.nsg13_lv_pmos[vds])-abs(@n.xmir.xpfeed.nsg13_lv_pmos[vdss]))*1e3
let h_pbase = (abs(@n.xmir.xpbase.nsg13_lv_pmos[vds])-abs(@n.xmir.xpbase.nsg13_lv_pmos[vdss]))*1e3
let h_ptop = (abs(@n.xmir.xptop.nsg13_lv_pmos[vds])-abs(@n.xmir.xptop.nsg13_lv_pmos[vdss]))*1e3
let h_pfeed2 = (abs(@n.xmir.xpfeed2.nsg13_lv_pmos[vds])-abs(@n.xmir.xpfeed2.nsg13_lv_pmos[vdss]))*1e3
let h_m1 = (@n.xm1_1.nsg13_lv_nmos[vds]-@n.xm1_1.nsg13_lv_nmos[vdss])*1e3
let h_m2 = (@n.xm2_1.nsg13_lv_nmos[vds]-@n.xm2_1.nsg13_lv_nmos[vdss])*1e3

* Print the least headroom of each leg
* The bottom device of each self-cascode is in triode by design, so the reference and the sink
* are judged by their top devices. The bottoms are listed with the other devices below.
let head_ref_mv = h_nref_top
let head_diode_mv = min(h_pdiode, h_nsink_top)
let head_feed_mv = min(h_pfeed, h_mreplica)
let head_base_mv = min(h_pbase, h_mbase)
let head_top_mv = min(h_ptop, h_mtop)
let head_feed2_mv = min(h_pfeed2, h_mreplica2)
echo "head_ref_mv = $&head_ref_mv"
echo "head_diode_mv = $&head_diode_mv"
echo "head_feed_mv = $&head_feed_mv"
echo "head_base_mv = $&head_base_mv"
echo "head_top_mv = $&head_top_mv"
echo "head_feed2_mv = $&head_feed2_mv"
echo "head_m1_mv = $&h_m1"
echo "head_m2_mv = $&h_m2"

* List every device's headroom
echo "# nref_bottom $&h_nref_bottom mV"
echo "# nref_top $&h_nref_top mV"
echo "# nsink_bottom $&h_nsink_bottom mV"
echo "# nsink_top $&h_nsink_top mV"
echo "# mreplica $&h_mreplica mV"
echo "# mbase $&h_mbase mV"
echo "# mtop $&h_mtop mV"
echo "# mreplica2 $&h_mreplica2 mV"
echo "# pdiode $&h_pdiode mV"
echo "# pfeed $&h_pfeed mV"
echo "# pbase $&h_pbase mV"
echo "# ptop $&h_ptop mV"
echo "# pfeed2 $&h_pfeed2 mV"

* Read the supply with en low from a transient
* An operating point with en low can fall back to a transient of its own without a word, so the
* current is read in a plain transient that starts enabled and turns off at 100 ns.
tran 2n 5u
meas tran off_supply AVG i(vdd_d) FROM=4u TO=5u
meas tran off_dac AVG i(vdac) FROM=4u TO=5u
meas tran off_m1 AVG i(vdrain1) FROM=4u TO=5u
meas tran off_m2 AVG i(vdrain2) FROM=4u TO=5u
meas tran off_vbm MAX v(vbm) FROM=4u TO=5u
meas tran off_vbc2 MAX v(vbc2) FROM=4u TO=5u
let off_ua = -off_supply*1e6
let off_dac_ua = -off_dac*1e6
let off_m1_ua = -off_m1*1e6
let off_m2_ua = -off_m2*1e6
let off_vbm_mv = off_vbm*1e3
let off_vbc2_mv = off_vbc2*1e3
echo "off_ua = $&off_ua"
echo "off_dac_ua = $&off_dac_ua"
echo "off_m1_ua = $&off_m1_ua"
echo "off_m2_ua = $&off_m2_ua"
echo "off_vbm_mv = $&off_vbm_mv"
echo "off_vbc2_mv = $&off_vbc2_mv"
.endc
.end
