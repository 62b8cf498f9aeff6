* SUIL bias mirror

.subckt suil_mirror iref vbm vbc idac vbase bias_en bias_en_b vdd vss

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

* Cascode gate drop, 1 unit into 1 kohm
* The drop is held near 10 mV, below the usual 20 to 30 mV. At ss, -40 C and 1.08 V the
* cascode leaves M1 less than 100 mV over VDsat even with no drop, and every mV counts there.
XNdrop_bottom drop_mid nbias vss vss sg13_lv_nmos w=2u l=2u ng=1
XNdrop_top vbc nbias drop_mid vss sg13_lv_nmos w=16u l=1u ng=4
XRdrop vdd vbc vss rppd w=2u l=7.6u b=0

* PMOS diode, 20 fingers at 1 uA each
* W/L of 20 per 10 uA and l=2u keep VDsat near 0.12 V and the output conductance low, because
* the replica feed has only 0.2 V of VSD at ss, -40 C and 1.08 V.
XPdiode pbias pbias vdd vdd sg13_lv_pmos w=80u l=2u ng=20
XPclamp pbias bias_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Replica feed, 229 fingers for 231 uA
* At equal current density, M1 at 0.5 V VDS carries 9.7% less than 24 times the replica at its
* own VGS of 0.8 V. The feed is therefore sized for 231 uA rather than 208 uA, which puts M1 at
* 5.0 mA at tt.
XPfeed vbm pbias vdd vdd sg13_lv_pmos w=916u l=2u ng=229

* Main replica, 2 of the 48 M1 fingers
XMreplica1 vbm vbm vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XMreplica2 vbm vbm vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
XNvbm_clamp vbm bias_en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* DAC string source
* Fingers of 3.9 um rather than 4 um take out the 3% that this device gains at tt from its
* larger VSD, to give 10 uA.
XPdac idac pbias vdd vdd sg13_lv_pmos w=39u l=2u ng=10

* Aux replica, 80 fingers of 5 um, four times MA, deep in weak inversion at 10 uA
XMbase vbase vbase vss vss sg13_lv_nmos w=400u l=0.13u ng=80

.ends suil_mirror
