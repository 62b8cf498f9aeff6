* SUIL 2.4 GHz LNA, 0.8 V version

.subckt suil_lna_lv rfin rfout iref en code0 code1 code2 code3 code4 vdd vdd_d vss

* Input match
* The network keeps the 1.2 V amplifier's shape, retuned with this core in place. M1's
* gate-drain capacitance feeds x1's swing back to the gate and takes away most of the input's
* real part when x1 is near real, so Ls is 0.55 nH, where gm1 Ls over the gate capacitance
* makes up the 50 ohm again. Lg and Cex hold S11 under -8 dB at code 31 at ss_cold, where MA's
* gate charge is largest.
XCin rfin lgin cap_cmim w=51.5u l=51.5u
XLg lgin gm suil_coil l=14.9n
XCex gm s cap_cmim w=4.2u l=4.2u
XLs s vss suil_coil l=0.55n

* Main gate bias
XRbm vbm gm vss rppd w=1u l=38.6u b=0
XCbm vbm vss cap_cmim w=36.5u l=36.5u

* Aux gate coupling and bias
* Cc of 0.86 pF passes more of the gate swing to MA than the 1.2 V amplifier's 0.6 pF, so the
* best code at tt sits near 12, clear of both ends of the range.
XCc gm ga cap_cmim w=24u l=24u
XRaux vaux ga vss rppd w=1u l=93u b=0
XCvaux vaux vss cap_cmim w=14.1u l=14.1u

* Transformer between the main drain x1 and the common-gate source x2
* M1 and MA draw their current from vdd through Lp, and M2's source returns to vss through Lsec,
* so each device keeps nearly the whole supply. Cx1 of about 1.9 pF pads x1 so that Lp is small
* and x1 stays near 40 ohm, which keeps M1's drain-to-gate gain near 1.3. x1 is tuned a little
* above the band, because that turns the upper IM3 product's residue towards the aux device's
* line. The dotted ends are vdd and x2.
Xxfmr vdd x1 x2 vss suil_xfmr lp=1.6n lsec=2n k=0.7
XCx1 x1 vss cap_cmim w=36u l=36u

* Common-gate bypass
* 20 pF holds M2's gate still at RF and at the 80 MHz tone spacing against the replica's 6 kohm
* tap.
XCbc2 vbc2 vss cap_cmim w=115.5u l=115.5u

* Output tank and coupling
* Rq of about 900 ohm loads the tank less than in the 1.2 V amplifier. The larger lower-product
* residue then meets the aux device's line at the same code as the upper one, and the gain
* rises by about 1 dB.
XLd vdd d suil_coil l=3n
XRq d vdd vss rppd w=4u l=13u b=0
XCt d vss cap_cmim w=24.5u l=24.5u
XCout d rfout cap_cmim w=44.7u l=44.7u

* Blocks
Xrf x1 d gm ga vbc2 s x2 vss suil_rf_lv
Xmirror iref vbm vbc2 vtop vbase bias_en bias_en_b vdd_d vss suil_mirror_lv
Xdac vtop vbase sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4 vaux vdd_d vss suil_dac
Xctrl en code0 code1 code2 code3 code4 sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4 bias_en bias_en_b vdd_d vss suil_ctrl

* Estimated wire loads of the undrawn leaves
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

.ends suil_lna_lv
