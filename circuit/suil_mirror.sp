* SUIL bias mirror

.subckt suil_mirror iref vbm vbc vtop vbase bias_en bias_en_b vdd vss

* Reference diode, 5 units of 10 uA
* The kit's lv NMOS gains about 9% from 0.5 to 1 V of VDS even at l=2u, so every NMOS leg is a
* self-cascode. The top device has 16 times the W/L of the bottom one, which holds the bottom
* drain near 0.2 V and leaves about 1% over the same range.
XNref_bottom ref_mid iref vss vss sg13_lv_nmos w=10u l=2u ng=5
XNref_top iref iref ref_mid vss sg13_lv_nmos w=80u l=1u ng=20

* Gate line switch and clamp
* Minimum length, because they carry no DC current and only charge the sink gates.
XNpass iref bias_en nbias vss sg13_lv_nmos w=1u l=0.13u ng=1
XPpass iref bias_en_b nbias vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNclamp nbias bias_en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* PMOS diode sink, 2 units
XNsink_bottom sink_mid nbias vss vss sg13_lv_nmos w=4u l=2u ng=2
XNsink_top pbias nbias sink_mid vss sg13_lv_nmos w=32u l=1u ng=8

* Cascode gate drop
* At 1.08 V the cascode leaves M1 barely 100 mV over VDsat with no drop at all, while at 1.2 and
* 1.32 V node x sits so high that M2 runs short at d's troughs. The drop therefore comes from a
* stack of three diodes, which conducts only at the higher supplies. Rdrop of about 2 kohm gives
* 4 mV at ss, -40 C and 1.08 V, 28 mV at ss, 85 C, 53 mV at tt and 130 mV at ff, 85 C and 1.32 V,
* which moves headroom at the tone's troughs from M1, where it is to spare, to M2. The switch
* opens the stack with en low.
XRdrop vdd vbc vss rppd w=4u l=30u b=0
XNvclamp_top vbc vbc vclamp_upper vss sg13_lv_nmos w=10u l=0.5u ng=2
XNvclamp_mid vclamp_upper vclamp_upper vclamp_lower vss sg13_lv_nmos w=10u l=0.5u ng=2
XNvclamp_bottom vclamp_lower vclamp_lower vclamp_switch vss sg13_lv_nmos w=10u l=0.5u ng=2
XNvclamp_switch vclamp_switch bias_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* PMOS diode, 5 fingers at 4 uA each
* 1 uA per 12 um of 1 um length keeps VDsat near 0.1 V at ss and 85 C, where the replica feed
* has only 0.23 V of VSD. Every PMOS of the mirror is drawn in fingers of 48/1 um at that
* density: the extraction writes each finger as a device, and fingers of 12 um made the mirror
* about 40% of each two-tone transient's time for devices that carry no signal.
XPdiode pbias pbias vdd vdd sg13_lv_pmos w=240u l=1u ng=5
XPclamp pbias bias_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Replica feed, 58 fingers
* At equal current density, M1 at 0.5 V VDS carries 9.7% less than 24 times the replica at its
* own VGS of 0.8 V. The feed is therefore sized for 231 uA rather than 208 uA: 58 fingers give
* 232 uA, and an even count keeps the feed symmetric in the common-centroid array.
XPfeed vbm pbias vdd vdd sg13_lv_pmos w=2784u l=1u ng=58

* Main replica, one of M1's 24 RF units
* It is drawn as M1's unit, between two dummy units whose every terminal is at vss.
XMreplica vbm vbm vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XMreplica_dummy_west vss vss vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XMreplica_dummy_east vss vss vss vss sg13_lv_nmos w=2.4u l=0.13u ng=2 rfmode=1
XNvbm_clamp vbm bias_en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* DAC string ends, two aux replicas at densities about 240 apart
* The string between them carries their VGS difference, which in weak inversion is nUt times
* the log of the density ratio. Each step is then near 0.18 nUt at every temperature, and a code
* sets nearly the same aux current from -40 to 85 C. The span reaches the second null near the top
* of the range at the slow corners with codes to spare, at some cost in resolution at tt.
* Pbase gives 4 uA and Ptop 48 uA, from one and twelve fingers of the diode's 48 um.
XPbase vbase pbias vdd vdd sg13_lv_pmos w=48u l=1u ng=1
XMbase vbase vbase vss vss sg13_lv_nmos w=400u l=0.13u ng=80
XPtop vtop pbias vdd vdd sg13_lv_pmos w=576u l=1u ng=12
XMtop vtop vtop vss vss sg13_lv_nmos w=20u l=0.13u ng=4

.ends suil_mirror
