* SUIL aux bias DAC

* Transmission-gate 2:1 mux, sel high passes in1
.subckt suil_dac_mux in0 in1 out sel selb vdd vss
* At ss and -40 C both devices sit near threshold for the highest taps, near 0.5 V, so they carry
* equal width. At 3 um five in series settle vaux within 1.4 us there.
XN0 in0 selb out vss sg13_lv_nmos w=3u l=0.13u ng=1
XP0 in0 sel out vdd sg13_lv_pmos w=3u l=0.13u ng=1
XN1 in1 sel out vss sg13_lv_nmos w=3u l=0.13u ng=1
XP1 in1 selb out vdd sg13_lv_pmos w=3u l=0.13u ng=1
.ends suil_dac_mux

.subckt suil_dac vtop vbase sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4 vaux vdd vss

* Resistor string between the two aux replicas
* Each segment is 3.15 kohm at res_typ, so the string draws under 2 uA of the replicas' current and
* the taps divide their VGS difference evenly.
XR1 vbase tap1 vss rppd w=1u l=12u b=0
XR2 tap1 tap2 vss rppd w=1u l=12u b=0
XR3 tap2 tap3 vss rppd w=1u l=12u b=0
XR4 tap3 tap4 vss rppd w=1u l=12u b=0
XR5 tap4 tap5 vss rppd w=1u l=12u b=0
XR6 tap5 tap6 vss rppd w=1u l=12u b=0
XR7 tap6 tap7 vss rppd w=1u l=12u b=0
XR8 tap7 tap8 vss rppd w=1u l=12u b=0
XR9 tap8 tap9 vss rppd w=1u l=12u b=0
XR10 tap9 tap10 vss rppd w=1u l=12u b=0
XR11 tap10 tap11 vss rppd w=1u l=12u b=0
XR12 tap11 tap12 vss rppd w=1u l=12u b=0
XR13 tap12 tap13 vss rppd w=1u l=12u b=0
XR14 tap13 tap14 vss rppd w=1u l=12u b=0
XR15 tap14 tap15 vss rppd w=1u l=12u b=0
XR16 tap15 tap16 vss rppd w=1u l=12u b=0
XR17 tap16 tap17 vss rppd w=1u l=12u b=0
XR18 tap17 tap18 vss rppd w=1u l=12u b=0
XR19 tap18 tap19 vss rppd w=1u l=12u b=0
XR20 tap19 tap20 vss rppd w=1u l=12u b=0
XR21 tap20 tap21 vss rppd w=1u l=12u b=0
XR22 tap21 tap22 vss rppd w=1u l=12u b=0
XR23 tap22 tap23 vss rppd w=1u l=12u b=0
XR24 tap23 tap24 vss rppd w=1u l=12u b=0
XR25 tap24 tap25 vss rppd w=1u l=12u b=0
XR26 tap25 tap26 vss rppd w=1u l=12u b=0
XR27 tap26 tap27 vss rppd w=1u l=12u b=0
XR28 tap27 tap28 vss rppd w=1u l=12u b=0
XR29 tap28 tap29 vss rppd w=1u l=12u b=0
XR30 tap29 tap30 vss rppd w=1u l=12u b=0
XR31 tap30 vtop vss rppd w=1u l=12u b=0

* Leaf level, code 0 selects vss
XL0M0 vss tap1 n0_0 sel0 selb0 vdd vss suil_dac_mux
XL0M1 tap2 tap3 n0_1 sel0 selb0 vdd vss suil_dac_mux
XL0M2 tap4 tap5 n0_2 sel0 selb0 vdd vss suil_dac_mux
XL0M3 tap6 tap7 n0_3 sel0 selb0 vdd vss suil_dac_mux
XL0M4 tap8 tap9 n0_4 sel0 selb0 vdd vss suil_dac_mux
XL0M5 tap10 tap11 n0_5 sel0 selb0 vdd vss suil_dac_mux
XL0M6 tap12 tap13 n0_6 sel0 selb0 vdd vss suil_dac_mux
XL0M7 tap14 tap15 n0_7 sel0 selb0 vdd vss suil_dac_mux
XL0M8 tap16 tap17 n0_8 sel0 selb0 vdd vss suil_dac_mux
XL0M9 tap18 tap19 n0_9 sel0 selb0 vdd vss suil_dac_mux
XL0M10 tap20 tap21 n0_10 sel0 selb0 vdd vss suil_dac_mux
XL0M11 tap22 tap23 n0_11 sel0 selb0 vdd vss suil_dac_mux
XL0M12 tap24 tap25 n0_12 sel0 selb0 vdd vss suil_dac_mux
XL0M13 tap26 tap27 n0_13 sel0 selb0 vdd vss suil_dac_mux
XL0M14 tap28 tap29 n0_14 sel0 selb0 vdd vss suil_dac_mux
XL0M15 tap30 vtop n0_15 sel0 selb0 vdd vss suil_dac_mux

* Level 1
XL1M0 n0_0 n0_1 n1_0 sel1 selb1 vdd vss suil_dac_mux
XL1M1 n0_2 n0_3 n1_1 sel1 selb1 vdd vss suil_dac_mux
XL1M2 n0_4 n0_5 n1_2 sel1 selb1 vdd vss suil_dac_mux
XL1M3 n0_6 n0_7 n1_3 sel1 selb1 vdd vss suil_dac_mux
XL1M4 n0_8 n0_9 n1_4 sel1 selb1 vdd vss suil_dac_mux
XL1M5 n0_10 n0_11 n1_5 sel1 selb1 vdd vss suil_dac_mux
XL1M6 n0_12 n0_13 n1_6 sel1 selb1 vdd vss suil_dac_mux
XL1M7 n0_14 n0_15 n1_7 sel1 selb1 vdd vss suil_dac_mux

* Level 2
XL2M0 n1_0 n1_1 n2_0 sel2 selb2 vdd vss suil_dac_mux
XL2M1 n1_2 n1_3 n2_1 sel2 selb2 vdd vss suil_dac_mux
XL2M2 n1_4 n1_5 n2_2 sel2 selb2 vdd vss suil_dac_mux
XL2M3 n1_6 n1_7 n2_3 sel2 selb2 vdd vss suil_dac_mux

* Level 3
XL3M0 n2_0 n2_1 n3_0 sel3 selb3 vdd vss suil_dac_mux
XL3M1 n2_2 n2_3 n3_1 sel3 selb3 vdd vss suil_dac_mux

* Level 4, output
XL4M0 n3_0 n3_1 vaux sel4 selb4 vdd vss suil_dac_mux

.ends suil_dac
