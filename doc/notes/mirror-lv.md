# Bias mirror of the 0.8 V version

## Design
suil_mirror_lv (circuit/suil_mirror_lv.sp) biases the 0.8 V amplifier from the bias supply
vdd_d. It keeps the 1.2 V mirror's reference, gate line switch, PMOS diode, main replica and DAC
string ends, and differs from it in four ways:

- The main replica's feed has 52 fingers (208 uA, a 24th of 5 mA). M1's drain sits 30 mV below
  the RF supply, near the replica's own VGS, so M1 needs no extra feed for its VDS.
- Every PMOS finger is 48/1 um at 4 uA, as in the 1.2 V mirror. The feed keeps 119 mV of VDS
  over VDsat at ss_hot.
- The top device of each self-cascode has 4 times the W/L of the bottom one at 2 um length, in
  place of 16 times at 1 um.
- The common-gate stage's gate vbc2 comes from two diode-connected fingers of M2's RF device,
  fed with 130 uA. Their gate is taken from an rppd tap at 1/1.092 of vbc2.

M1 and M2 are not stacked in this version, so the 1.2 V mirror's cascode gate drop is left out.
With en low, vbm and vbc2 are clamped to vss and the PMOS gates to vdd_d.


## Results
The figures come from benches/blocks/mirror_lv_check.sp on the schematic. The testbench loads
vbm with Rbm and M1's 24 units (drain 30 mV below vdd), vbc2 with M2's 13 units (source at
25 mV, drain at vdd), and vbase and vtop with the DAC at code 16. An ideal 50 uA source feeds
iref, so the supply current excludes it. The supply with en low is read 4 to 5 us after en
falls, in a transient. You can run it at any of the corners below:

    PYTHONPATH=. python3 benches/blocks/run.py mirror_lv tt ss_cold ss_hot ff_cold ff_hot

| Corner | Devices | Passives | Temperature | vdd | vdd_d |
|---|---|---|---|---|---|
| tt | tt | typ | 27 C | 0.80 V | 1.20 V |
| ss_cold | ss | wcs | -40 C | 0.72 V | 1.08 V |
| ss_hot | ss | wcs | 85 C | 0.72 V | 1.08 V |
| ff_cold | ff | bcs | -40 C | 0.88 V | 1.32 V |
| ff_hot | ff | bcs | 85 C | 0.88 V | 1.32 V |
| ss_bcs_hot | ss | bcs | 85 C | 0.72 V | 1.08 V |
| ff_wcs_cold | ff | wcs | -40 C | 0.88 V | 1.32 V |
| ff_hot_low | ff | bcs | 85 C | 0.72 V | 1.08 V |
| ff_hot_bias_low | ff | bcs | 85 C | 0.88 V | 1.08 V |
| ss_bcs_cold | ss | bcs | -40 C | 0.72 V | 1.08 V |
| ff_wcs_hot | ff | wcs | 85 C | 0.88 V | 1.32 V |

M1 must carry 88 to 112% of 5.0 mA, M2 about 5 mA at tt and 88 to 112% of that elsewhere,
and every leg must keep 100 mV of VDS over VDsat. The enabled supply should stay near 0.45 mA
at tt at most, and the supply with en low must stay under 10 uA. Headroom is given for the
tightest device of each leg, in mV. The bottom device of a self-cascode is in triode by design,
so the reference and sink legs are judged by their top devices.

| Corner | M1 | M2 | Reference | Diode and sink | Main feed | Base | Top | M2 feed | Supply | En low |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 4.98 mA | 4.93 mA | 195 | 366 | 300 | 126 | 302 | 369 | 0.413 mA | 0.007 uA |
| ss_cold | 4.51 mA | 4.76 mA | 286 | 214 | 135 | 289 | 425 | 383 | 0.394 mA | 0.002 uA |
| ss_hot | 4.68 mA | 4.56 mA | 190 | 180 | 119 | 122 | 311 | 381 | 0.403 mA | 0.031 uA |
| ff_cold | 5.28 mA | 5.26 mA | 206 | 418 | 473 | 157 | 309 | 370 | 0.424 mA | 0.012 uA |
| ff_hot | 5.39 mA | 5.20 mA | 109 | 298 | 405 | -13 | 189 | 254 | 0.425 mA | 0.109 uA |
| ss_bcs_hot | 4.68 mA | 4.52 mA | 190 | 180 | 119 | 124 | 311 | 380 | 0.403 mA | 0.031 uA |
| ff_wcs_cold | 5.28 mA | 5.30 mA | 206 | 418 | 473 | 156 | 309 | 370 | 0.424 mA | 0.012 uA |
| ff_hot_low | 5.00 mA | 4.58 mA | 109 | 292 | 235 | -14 | 188 | 253 | 0.415 mA | 0.078 uA |
| ff_hot_bias_low | 5.26 mA | 5.10 mA | 109 | 292 | 235 | -14 | 188 | 253 | 0.415 mA | 0.078 uA |
| ss_bcs_cold | 4.51 mA | 4.71 mA | 286 | 214 | 135 | 290 | 425 | 383 | 0.394 mA | 0.002 uA |
| ff_wcs_hot | 5.39 mA | 5.24 mA | 109 | 298 | 405 | -15 | 189 | 255 | 0.425 mA | 0.109 uA |

M1 stays within 90.3% (ss_cold) to 107.9% (ff_hot) of 5.0 mA. At ss_cold its drain is 0.69 V
against the replica's VGS of 0.86 V, and the feed has only 0.23 V. M2 stays within 91.6%
(ss_bcs_hot) to 107.5% (ff_wcs_cold) of its tt current. With en low, vbm and vbc2 stay under
0.1 mV, and M1 and M2 leak at most 0.08 and 0.74 uA (ff_hot). The DAC string ends are as in the
1.2 V mirror (vbase 250 mV and vtop 435 mV at tt).

Mismatch was taken over 8 fixed-seed samples at tt (`--samples 8`). M1 carries 4.61 to
5.09 mA with a sigma of 3.8%, and M2 4.92 to 5.36 mA with a sigma of 3.3%. The samples average
4.81 mA in M1, 3.4% under the run without mismatch.

## M2's current from a plain replica
### What failed
The first cut fed one plain diode-connected finger with 98 uA. It put M2 at 4.28 mA at tt,
3.45 mA at ss_cold (81%) and 5.10 mA at ff_hot (119%).

### Cause
M2's source sits 25 mV above vss, and its drain is at the RF supply, while the replica's drain
is at its own VGS. With an ideal feed and a source resistor that gave the replica the same
25 mV, M2 still moved from 88% to 113% of its tt current. The rest comes from VDS, which exceeds
the replica's by 0.1 V at ss_cold and by 0.43 V at ff_hot, where the supply is high and VT is
low. A plain replica fed for 5.15 mA at tt gave 85 to 116%.

### Fix
The replica's gate is taken from a tap at 1/1.092 of vbc2, so M2's gate sees 9.2% more than
the replica's VGS. The excess follows VT and is worth most where gm/ID is high, so it lifts M2
at the slow corners more than at the fast ones. The tap takes 7 uA, about 5% of the feed, so
the rppd corner moves M2 by under 1%. Two fingers in place of one cut M2's sigma from 5.2% to
3.3% for 66 uA more from vdd_d.

## Reference top at the hot fast corners
### What failed
With the 1.2 V mirror's self-cascodes, the reference's top device kept 75 mV of VDS over VDsat
at ff_hot.

### Cause
The top device's drain is at its gate, so its VDS is its own VGS. At 16 times the bottom's W/L
it runs deep in weak inversion, and at 85 C its VGS is barely above the model's VDsat of about
4 to 5 Ut.

### Fix
The reference top is now 40/2 um and the sink top 16/2 um, 4 times the bottom's W/L. The top
keeps 109 mV at ff_hot, and the sink still gives 19.8 to 20.5 uA for 20 uA (19.9 to 20.3 uA
before).

## Base replica at the hot fast corners
Mbase keeps -13 mV of VDS over VDsat at ff_hot, -14 mV at ff_hot_low and -16 mV at ff_wcs_hot,
so the base leg does not meet the 100 mV rule there. vbase is 0.13 V, and Mbase's VDS is its own
VGS in weak inversion. Pbase has more than 0.8 V, so the supply is not the limit. Only a higher
density in Mbase would raise vbase, and that would change the string's step and span and move
its whole range. Mbase therefore keeps the 1.2 V mirror's size and current, where it sits at the
same vbase. With 4.3 Ut of VDS, its current is within about 1% of the saturated value.

## PMOS fingers of 96 um
### What failed
An earlier cut drew every PMOS of this mirror in fingers of 96/1 um, half the density, to win
feed headroom. In the function testbench at ss_cold (`signoff sim signoff/suil_lv.toml function
--corner ss_cold`) vaux was left 7.6 half-steps above vtop at the end of the first settling
interval, a settling error of 3.78 LSB against the row's 0.5 LSB.

### Cause
vtop itself was still rising, from 465 mV 1.2 us after enable to 527 mV 1.8 us after it. The
wider fingers doubled the gate capacitance on pbias, which only the 20 uA diode charges, and at
-40 C that line settles in microseconds. They gained the feed only 5 mV at ss_hot, because its
VDsat is already near the weak-inversion floor of about 4 Ut there.

### Fix
Every PMOS is back to fingers of 48/1 um. The same testbench then gives 1579 ns of settling and
0.075 LSB of error at ss_cold, and the feed keeps 119 mV at ss_hot. The table above is from
`benches/blocks/run.py mirror_lv` on the 48 um fingers and M2's feed of 32 fingers.

## M2's current against the power budget
With a feed of 34 fingers M2 carried 5.19 mA at tt, and the version drew 9.14 mW at tt over both
supplies (CI of 2784293) against its budget of 9 mW. A feed of 32 fingers puts M2 at 4.93 mA,
about twice its peak signal current at -29 dBm per tone, and the rf testbench at tt then gives
8.95 mW (`signoff sim signoff/suil_lv.toml rf --corner tt`). The two-tone at tt moved its best
code from 12 to 13 and its improvement over the aux off from 6.28 to 6.50 dB (scratch two-tone
runs at codes 0 and 11 to 14, both levels).
