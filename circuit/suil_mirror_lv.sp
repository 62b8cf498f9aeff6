* SUIL bias mirror, 0.8 V version

.subckt suil_mirror_lv iref vbm vbc2 vtop vbase bias_en bias_en_b vdd vss

* Reference diode, 5 units of 10 uA
* The kit's lv NMOS gains about 9% from 0.5 to 1 V of VDS even at l=2u, so every NMOS leg is a
* self-cascode. The bottom device works in triode by design, and the top one holds it there. The
* top has 4 times the W/L of the bottom one and the same 2 um length. At 16 times, as in the 1.2 V
* mirror, the top kept only 75 mV of VDS over VDsat at ff and 85 C. It now keeps 109 mV there,
* and the sink still copies the reference within 2.5% at every corner.
XNref_bottom ref_mid iref vss vss sg13_lv_nmos w=10u l=2u ng=5
XNref_top iref iref ref_mid vss sg13_lv_nmos w=40u l=2u ng=10

* Gate line switch and clamp
* Minimum length, because they carry no DC current and only charge the sink gates.
XNpass iref bias_en nbias vss sg13_lv_nmos w=1u l=0.13u ng=1
XPpass iref bias_en_b nbias vdd sg13_lv_pmos w=1u l=0.13u ng=1
XNclamp nbias bias_en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* PMOS diode sink, 2 units
XNsink_bottom sink_mid nbias vss vss sg13_lv_nmos w=4u l=2u ng=2
XNsink_top pbias nbias sink_mid vss sg13_lv_nmos w=16u l=2u ng=4

* PMOS diode, 5 fingers at 4 uA each
* Every PMOS is a finger of 48/1 um at 4 uA, as in the 1.2 V mirror. Fingers of 96 um gained the
* feed only 5 mV at ss, 85 C and 1.08 V, since its VDsat is near the weak-inversion floor of about
* 4 Ut there, but they doubled pbias's gate capacitance, and vtop still moved 60 mV at ss and -40 C
* 1.2 us after enable, so vaux missed its settling row.
XPdiode pbias pbias vdd vdd sg13_lv_pmos w=240u l=1u ng=5
XPclamp pbias bias_en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* Replica feed, 52 fingers
* M1's drain sits 30 mV below the RF supply, near the replica's own VGS, so the feed needs no
* allowance for M1's VDS. 52 fingers give 208 uA, a 24th of 5 mA, where the 1.2 V mirror's 58
* would run M1 about 11% over. An even count keeps the feed symmetric in the common-centroid array.
XPfeed vbm pbias vdd vdd sg13_lv_pmos w=2496u l=1u ng=52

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
* Both replicas and currents are those of the 1.2 V mirror, so the step and span are unchanged.
* At ff and 85 C, vbase falls to 0.13 V, 13 mV short of the model's weak-inversion VDsat for Mbase.
* Its current is then within about 1% of the saturated value, and a higher vbase would move the
* whole range, so Mbase is kept.
XPbase vbase pbias vdd vdd sg13_lv_pmos w=48u l=1u ng=1
XMbase vbase vbase vss vss sg13_lv_nmos w=400u l=0.13u ng=80
XPtop vtop pbias vdd vdd sg13_lv_pmos w=576u l=1u ng=12
XMtop vtop vtop vss vss sg13_lv_nmos w=20u l=0.13u ng=4

* Common-gate replica, two 10 um fingers of M2's 52
* M2's source sits 20 to 30 mV above vss on the secondary, and its drain is at the RF supply,
* while the replica's drain is at its own gate. Sized for the same tt current, a plain
* diode-connected replica put M2 at 85 to 116% of it over the corners. The replica's gate is
* therefore taken from a tap at 1/1.092 of vbc2, which gives M2's gate 9.2% more than the
* replica's VGS. That excess grows with VT and with the cold corners' gm/ID. It makes up the
* source lift at ss, and it shrinks at ff, where M2's high VDS already adds current. M2 then
* stays within 92 to 108% of its tt current. The feed's 32 fingers give 130 uA, of which the tap
* takes 7 uA and each finger 62 uA, so M2 carries 4.93 mA at tt, about twice its peak signal
* current at -29 dBm per tone, and the version stays inside its 9 mW. Two fingers in place of one
* cut M2's mismatch sigma at tt from 5.2% to 3.3% for 66 uA more from vdd_d.
XPfeed2 vbc2 pbias vdd vdd sg13_lv_pmos w=1536u l=1u ng=32
XMreplica2_west vbc2 vbc2_tap vss vss sg13_lv_nmos w=10u l=0.13u ng=1 rfmode=1
XMreplica2_east vbc2 vbc2_tap vss vss sg13_lv_nmos w=10u l=0.13u ng=1 rfmode=1
XNvbc2_clamp vbc2 bias_en_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* Replica gate tap, 6.2 and 68 kohm
* The ratio of the two sets the 9.2%. The total keeps the tap's share of the feed near 5%, so
* the rppd corner moves M2 by under 1%.
XRtap_upper vbc2 vbc2_tap vss rppd w=1u l=24u b=0
XRtap_lower vbc2_tap vss vss rppd w=1u l=264u b=0

.ends suil_mirror_lv
