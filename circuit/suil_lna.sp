* SUIL 2.4 GHz LNA top level

.subckt suil_lna rfin rfout iref en code0 code1 code2 code3 code4 vdd vss

* Input match
* Lg and Ls resonate with M1, MA and Cex near 2.44 GHz, and M1's gm Ls over that
* capacitance makes up the 50 ohm less the two coils' loss.
XCin rfin lgin cap_cmim w=51.5u l=51.5u
XLg lgin gm suil_coil l=8.5n
XCex gm s cap_cmim w=14.8u l=14.8u
XLs s vss suil_coil l=0.6n

* Main gate bias
XRbm vbm gm vss rppd w=1u l=38.6u b=0
XCbm vbm vss cap_cmim w=36.5u l=36.5u

* Aux gate coupling and bias
* Raux of 24 kohm keeps the tree and its bypass off the RF gate.
XCc gm ga cap_cmim w=36.5u l=36.5u
XRaux vaux ga vss rppd w=1u l=93u b=0
XCvaux vaux vss cap_cmim w=25.8u l=25.8u

* Cascode gate bypass
XCbc vbc vss cap_cmim w=36.5u l=36.5u

* Output tank and coupling
* Ld of 4 nH at Q 10 in parallel with the mixer sets about 19 dB of gain.
XLd vdd d suil_coil l=4.0n
XCt d vss cap_cmim w=22u l=22u
XCout d rfout cap_cmim w=44.7u l=44.7u

* Blocks
Xrf d gm ga vbc s vss suil_rf
Xmirror iref vbm vbc idac vbase bias_en bias_en_b vdd vss suil_mirror
Xdac idac vbase sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4 vaux vdd vss suil_dac
Xctrl en code0 code1 code2 code3 code4 sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4 bias_en bias_en_b vdd vss suil_ctrl

* Estimated wire loads of the undrawn leaves
XWgm gm vss cparasitic c=20f
XWs s vss cparasitic c=15f
XWga ga vss cparasitic c=10f
XWd d vss cparasitic c=30f
XWvbc vbc vss cparasitic c=10f
XWvbm vbm vss cparasitic c=10f
XWidac idac vss cparasitic c=10f
XWvbase vbase vss cparasitic c=10f
XWvaux vaux vss cparasitic c=10f
XWsel0 sel0 vss cparasitic c=20f
XWsel1 sel1 vss cparasitic c=15f
XWsel2 sel2 vss cparasitic c=10f
XWsel3 sel3 vss cparasitic c=8f
XWsel4 sel4 vss cparasitic c=5f
XWselb0 selb0 vss cparasitic c=20f
XWselb1 selb1 vss cparasitic c=15f
XWselb2 selb2 vss cparasitic c=10f
XWselb3 selb3 vss cparasitic c=8f
XWselb4 selb4 vss cparasitic c=5f

.ends suil_lna
