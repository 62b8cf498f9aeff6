* SUIL 2.4 GHz LNA top level

.subckt suil_lna rfin rfout iref en code0 code1 code2 code3 code4 vdd vss

* Input match
* Lg and Ls resonate with M1, MA and Cex near 2.44 GHz, and M1's gm Ls over that
* capacitance makes up the 50 ohm less the two coils' loss. The input Q is near 2.1, high
* enough for M1's compressive g3 to outweigh the expansive mixer switch. The RF units' larger
* gate capacitance let Lg come down from 15.5 nH, which cut Lg's share of the noise. With node x
* resonated, Lg of 14.2 nH and a Cex a fifth smaller hold S11 under -11 dB in the model at every
* corner.
XCin rfin lgin cap_cmim w=51.5u l=51.5u
XLg lgin gm suil_coil l=14.2n
XCex gm s cap_cmim w=3.6u l=3.6u
XLs s vss suil_coil l=0.15n

* Main gate bias
XRbm vbm gm vss rppd w=1u l=38.6u b=0
XCbm vbm vss cap_cmim w=36.5u l=36.5u

* Aux gate coupling and bias
* Raux of 24 kohm keeps the tree and its bypass off the RF gate. Cc of 0.6 pF passes about 90%
* of the gate swing to MA. Against 1 pF it lifted the least improvement over the corners in the
* model with node x resonated, and it lets the tree settle vaux sooner after enable at ss, -40 C,
* where Cc through Raux is most of the tree's load.
XCc gm ga cap_cmim w=20u l=20u
XRaux vaux ga vss rppd w=1u l=93u b=0
XCvaux vaux vss cap_cmim w=14.1u l=14.1u

* Cascode node resonator
* Lx of 6 nH resonates node x's 0.68 pF, most of it M2's gate capacitance, near 2.44 GHz. M2's
* third-order source voltage then drives about 920 ohm in place of the capacitance's 95 ohm, so
* M2's term, which grows when cold and slow and turns the residue real there, stays small. Cb of
* 10 pF blocks x's DC. At the 80 MHz spacing the branch is Cb's 200 ohm, so M2's 1/gm still
* sets x there, and at 2f it is Lx's 180 ohm.
XLx x xb suil_coil l=6n
XCb xb vss cap_cmim w=81.6u l=81.6u

* Cascode gate bypass
* 20 pF holds M2's gate still at the 80 MHz tone spacing too, where the mirror's 2 kohm
* drop resistor alone would let it move and tilt the lower IM3 product.
XCbc vbc vss cap_cmim w=115.5u l=115.5u

* Output tank and coupling
* Ld of 3 nH is loaded to a tank Q near 3.3 by Rq (about 360 ohm) and the mixer, which holds
* the tank's phase within about 18 degrees from 2.32 to 2.56 GHz. A much sharper tank turns the
* mixer's IM3 against M1's between the lower and upper products, so no code cancels both.
XLd vdd d suil_coil l=3n
XRq d vdd vss rppd w=4u l=5.2u b=0
XCt d vss cap_cmim w=24.5u l=24.5u
XCout d rfout cap_cmim w=44.7u l=44.7u

* Blocks
Xrf d gm ga vbc s x vss suil_rf
Xmirror iref vbm vbc vtop vbase bias_en bias_en_b vdd vss suil_mirror
Xdac vtop vbase sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4 vaux vdd vss suil_dac
Xctrl en code0 code1 code2 code3 code4 sel0 sel1 sel2 sel3 sel4 selb0 selb1 selb2 selb3 selb4 bias_en bias_en_b vdd vss suil_ctrl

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

.ends suil_lna
