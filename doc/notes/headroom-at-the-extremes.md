# Headroom at the extreme corners

## What failed
The function testbench (schematic, 2.44 GHz tone of -26 dBm) left three devices under the
100 mV budget of VDS over VDsat: M1 at 78 mV at ss_cold, the replica feed PMOS at 67 mV at
ss_hot and M2 at 91 mV at ff_hot.

## Cause
The feed PMOS has only vdd less M1's VGS, 0.23 V at ss and 85 C, and its 4/2 um fingers put VDsat
at 0.16 V. Node x sits at vbc less M2's VGS. At 1.08 V and -40 C that leaves M1 0.43 V of VDS
against a VDsat of 0.27 V that rises further on the tone's peaks. At 1.32 V and 85 C the same
node rises to 0.80 V while the drain swings 0.27 V below vdd, which squeezes M2. A fixed drop on
vbc moves x by the same amount at both corners, so it trades one device against the other.

## Fix
The PMOS mirror fingers went from 4/2 um to 12/1 um, which put the feed at 117 mV at ss_cold
and 98 mV at ss_hot. The vbc drop now comes from a stack of three diode-connected NMOS through a
614 ohm rppd, switched off with en low. The stack conducts only near the high supply: the drop
is about 1 mV at ss_cold, 10 mV at ss_hot, 19 mV at tt and 51 mV at ff_hot
(`signoff sim signoff/suil_mirror.toml mirror_ratio --schematic`). M2 then keeps more than
100 mV at ff_hot, and M1 gains 9 mV at ss_cold.

M1 at ss_cold is still short, at about 87 mV. Three attempts reached the budget there and were
undone, because each cost the IIP3 improvement at tt that the specification binds. Each was a
two-tone code scan at tt on the schematic, at -38 dBm per tone, made in a scratch copy of the
project with the transient and reduction of the twotone testbench.

| Attempt | Change | M1 at ss_cold | Best IIP3 at tt | Over aux off |
|---|---|---|---|---|
| 1 | M1 64 fingers, feed to 173 fingers | 102 mV | +0.76 dBm (code 24) | 5.0 dB |
| 2 | M2 960 um, tank not retuned | 109 mV | gain fell by 1 dB | not taken further |
| 3 | M2 800 um, Ct 21.9 um to retune the tank | 99 mV | -1.73 dBm (code 20) | 3.6 dB |
| kept | M2 640 um, PMOS 12/1 um, diode-stack drop | 87 mV | +2.71 dBm (code 16) | 7.2 dB |

A lower density in M1 takes away part of its compressive g3, and a wider M2 adds capacitance at
x and d. Both turn the third-order residue with the aux off towards quadrature, where the aux
device cannot reach it. M1's headroom at ss_cold stays listed in `signoff/pending`.

## On the RF units
With the core redrawn as units of the kit's RF device, the function testbench on the extracted
core (signoff run signoff/suil.toml, this revision) gives, in mV of VDS over VDsat with the
tone on:

| Corner | M1 | M2 | Replica feed |
|---|---|---|---|
| tt | 237 | 135 | 282 |
| ss_cold | 107 | 202 | 117 |
| ss_hot | 125 | 159 | 98 |
| ff_cold | 344 | 142 | 458 |
| ff_hot | 359 | 95 | 452 |

M1 now meets the budget at ss_cold (107 against 71 mV before). The cascode's fingers went from
2.5 to 10 um and its units to the RF model, which moves node x, but no run isolated the cause.
M2 at ff_hot falls short instead. Rq went from 4.2 to 5.2 um to win back
the cancellation at tt on the RF devices, and the higher tank Q swings d further at the
highest supply. The replica feed at ss_hot is unchanged. Both stay in `signoff/pending`.

## On the RF core with node x resonated
Rdrop went from 9.2 to 30 um (about 2 kohm), so the drop is about 4 mV at ss_cold, 28 mV at
ss_hot, 53 mV at tt and 130 mV at ff_hot (schematic op of the mirror, a scratch deck of the
session). The function testbench in the CI run of 08f9123 (extracted, tone on) gives M2 160 mV at
ff_hot (95 mV before), M1 101 mV at ss_cold and 104 mV at ss_hot, and the replica feed 98.2 mV at
ss_hot, unchanged, since the feed's VSD is vdd less M1's replica VGS and the cascode gate does not
reach it. The feed stays in `signoff/pending` as headroom.
