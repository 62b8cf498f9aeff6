SUIL bias mirror block check

.include circuit/suil_mirror.sp
.option method=gear reltol=1e-4

* Supplies and reference
Vdd vdd 0 {vdd}
Vrf vrf 0 {vdd}
Iref 0 iref 50u

* Enable at 100 ns
Ven bias_en 0 PWL(0 0 100n 0 100.1n {vdd})
Venb bias_en_b 0 PWL(0 {vdd} 100n {vdd} 100.1n 0)

XMIR iref vbm vbc vtop vbase bias_en bias_en_b vdd 0 suil_mirror

* Add bypasses and DAC string
Cvbm vbm 0 2p
Cvbc vbc 0 20p
XRstring vtop vbase 0 rppd w=1u l=372u b=0

* Add M1 at 0.5 V drain
XRgate1 vbm gate1 0 rppd w=1u l=38.6u b=0
Vdrain1 drain1 0 0.5
XM1 drain1 gate1 0 0 sg13_lv_nmos w=57.6u l=0.13u ng=48

* Add M1 under M2, each as one device of its units together
XRgate2 vbm gate2 0 rppd w=1u l=38.6u b=0
XM1s x gate2 0 0 sg13_lv_nmos w=57.6u l=0.13u ng=48
XM2s vrf vbc x 0 sg13_lv_nmos w=520u l=0.13u ng=52

* Delay each settling signal by 2 us
* Each signal is compared with itself 2 us later, which is exact wherever it settles within
* 2 us and needs no second, differently mismatched copy of the block.
Evbm_now vbm_now 0 vbm 0 1
Tvbm vbm_now 0 vbm_past 0 Z0=1k TD=2u
Rvbm_past vbm_past 0 1k
Edrop_now drop_now 0 vdd vbc 1
Tdrop drop_now 0 drop_past 0 Z0=1k TD=2u
Rdrop_past drop_past 0 1k
Evtop_now vtop_now 0 vtop 0 1
Tvtop vtop_now 0 vtop_past 0 Z0=1k TD=2u
Rvtop_past vtop_past 0 1k

* Form settling errors in percent
* vbc is judged against 1% of its drop, because 1% of vbc itself is more than the whole drop.
Bevbm evbm 0 V=abs(v(vbm_now)-v(vbm_past))/max(v(vbm_now),0.1)*100
Bevbc evbc 0 V=abs(v(drop_now)-v(drop_past))/max(v(drop_now),1m)*100
Bevtop evtop 0 V=abs(v(vtop_now)-v(vtop_past))/max(v(vtop_now),0.1)*100

* Save only what is measured
* A plain .save all here makes the measures warn about their own nodes.
.save v(vdd) i(vdd) i(vdrain1) v(vbm) v(vbc) v(x) v(vbase) v(vtop) v(evbm) v(evbc) v(evtop)
.save @n.xm1s.nsg13_lv_nmos[vdss]
.save @n.xmir.xmreplica.nsg13_lv_nmos[ids]

.tran 1n 4.1u

* Measure enabled figures at the end
.meas tran m1_current_ma FIND par('-i(vdrain1)*1e3') AT=4.1u
.meas tran replica FIND @n.xmir.xmreplica.nsg13_lv_nmos[ids] AT=4.1u
.meas tran replica_current_ua param='replica*1e6'
.meas tran vbc_drop_mv FIND par('(v(vdd)-v(vbc))*1e3') AT=4.1u
.meas tran x_v FIND v(x) AT=4.1u
.meas tran vdsat FIND @n.xm1s.nsg13_lv_nmos[vdss] AT=4.1u
.meas tran headroom_mv param='(x_v-vdsat)*1e3'
.meas tran vtop_v FIND v(vtop) AT=4.1u
.meas tran vbase_v FIND v(vbase) AT=4.1u
.meas tran supply_ua_enabled AVG par('-i(vdd)*1e6') FROM=4u TO=4.1u

* Measure disabled supply before enable
.meas tran supply_ua_disabled AVG par('-i(vdd)*1e6') FROM=60n TO=95n

* Time settling, delayed by 2 us
.meas tran tvbm WHEN v(evbm)=1 CROSS=LAST FROM=2.1u
.meas tran tvbc WHEN v(evbc)=1 CROSS=LAST FROM=2.1u
.meas tran tvtop WHEN v(evtop)=1 CROSS=LAST FROM=2.1u
.meas tran settle_ns param='(max(tvbm,max(tvbc,tvtop))-2.1e-6)*1e9'

.end
