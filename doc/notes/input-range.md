# The cancellation's input range

## What failed
The two-tone testbench quoted IIP3 at -38 dBm per tone, where the aux device cancels M1 best.
At higher levels the figure falls, so the quoted IIP3 held only over a narrow range of input
(finding 36 of the design review). The twotone testbench now scores every code by the smaller
of its IIP3 at -38 and -32 dBm per tone, and the rows take that smaller figure.

The levels testbench (`make levels`) sweeps the two tones from -40 to -20 dBm per tone at the
two-tone's best code and with the aux off. At tt, on the extracted core, code 13 (the levels
testbench with the command of `make levels`, on the circuit of commit 2d9235f):

| Per tone | IIP3, code 13 | IM3, code 13 | IIP3, aux off | Gain, code 13 | Least VDS over VDsat, M1 | Same, M2 |
|---|---|---|---|---|---|---|
| -40 dBm | +4.89 dBm | -89.8 dBc | -2.10 dBm | 18.78 dB | 290 mV | 298 mV |
| -38 dBm | +5.07 dBm | -86.1 dBc | -2.07 dBm | 18.78 dB | 281 mV | 272 mV |
| -35 dBm | +5.64 dBm | -81.3 dBc | -2.00 dBm | 18.78 dB | 264 mV | 219 mV |
| -32 dBm | +4.25 dBm | -72.5 dBc | -1.85 dBm | 18.78 dB | 239 mV | 144 mV |
| -29 dBm | -0.37 dBm | -57.3 dBc | -2.21 dBm | 18.77 dB | 204 mV | 40 mV |
| -26 dBm | -6.55 dBm | -38.9 dBc | -6.43 dBm | 18.71 dB | 148 mV | -89 mV |
| -23 dBm | -10.51 dBm | -25.0 dBc | -10.26 dBm | 18.48 dB | 29 mV | -212 mV |
| -20 dBm | -10.58 dBm | -18.8 dBc | -10.49 dBm | 17.69 dB | -145 mV | -322 mV |

The single-tone gain at 2.44 GHz falls 1 dB at -14.9 dBm (input P1dB), so the two-tone sweep's
top level, whose peak matches a single tone 6 dB above it, reaches the compression point. The
level budget of the design, IIP3 at -29 dBm per tone within 1 dB of the -38 dBm figure at tt,
is missed by 5.4 dB.

## Cause
M2 leaves saturation at d's negative peaks. Its least VDS over VDsat over a window falls from
272 mV at -38 dBm per tone to 40 mV at -29 dBm and -89 mV at -26 dBm, while M1 keeps 204 and
148 mV there. From -26 dBm on, the code hardly matters: code 13 and the aux off read within
0.3 dB of each other, so the cascode's own distortion outweighs everything that the aux device
cancels. At -29 dBm the cancellation already loses 5.4 dB while the aux off moves by 0.1 dB, so
the fifth-order and higher terms of M2 entering triode swamp the small third-order residue that
the aux device leaves.

The mixer's off switch takes part too. The levels testbench's deck at code 13 and -26 dBm per tone
was run again in a scratch folder of the session with the off switch's gate held at -1 V (a
diagnostic, not the specification's load): -5.24 dBm against -6.55 dBm, with M2 at -97 mV.
The same deck with gear integration at 2 ps (so that the changed supply could start) read
-6.56 dBm as it stands, -3.45 dBm with Ld and Rq returned to a separate 1.45 V (M2 at 135 mV,
M1 at 173 mV), and -2.73 dBm with both changes. Restoring M2's headroom wins back 3.1 dB of the
6 dB lost at -26 dBm, the off switch 1.3 dB; what is left is the devices' own higher orders.

At ss_cold, code 31, the drop from -38 to -29 dBm per tone is 1.26 dB (-1.20 to -2.46 dBm),
because that corner's cancellation is shallow to begin with. The input P1dB at each corner's best
code is -14.9 dBm at tt, -15.6 dBm at ss_cold, -15.2 dBm at ss_hot, -13.7 dBm at ff_cold and
-13.7 dBm at ff_hot (same runs).

## Directions
Written before the attempts below. The range ends where d swings M2 into triode, so the directions are less swing at
d for the same gain at rfout, or more VDS for M2 at d's trough: a lower cascode gate, paid for by
M1's headroom (148 mV at -26 dBm at tt, and M1 is the tight device at ss_cold), or a tank that
presents less impedance at d with the mixer's share of the gain kept. The level budget stands in
`signoff/pending` as level-range.

## Attempts on the RF core
Each attempt ran the levels testbench at tt at -38 and -29 dBm per tone (a scratch copy of the
project with the change and the two-tone list cut to those two levels, except the last, which is
`make levels` itself). Circuits as in doc/notes/cancellation-variants.md.

| Attempt | Code | -38 dBm | -29 dBm | Drop | M2 at -29 dBm | M1 at -29 dBm |
|---|---|---|---|---|---|---|
| Before (16ccbea) | 13 | +5.07 dBm | -0.37 dBm | 5.44 dB | 40 mV | 204 mV |
| 1: node x resonated, first build | 16 | +5.04 dBm | -0.64 dBm | 5.68 dB | 31 mV | 195 mV |
| 2: and the cascode gate 53 mV lower at tt | 17 | +4.25 dBm | +0.38 dBm | 3.87 dB | 63 mV | 168 mV |
| 3: as built (08f9123, make levels) | 15 | +5.28 dBm | +0.18 dBm | 5.09 dB | 63 mV | 169 mV |

The resonator leaves the range as it was: it reduces M2's small-signal term, not the triode edge
at d's trough. The lower cascode gate gives M2 23 mV more at -29 dBm and raises the -29 dBm figure
by about 0.5 dB; the drop against -38 dBm then depends mostly on how deep the -38 dBm null is
(attempt 2's code 17 sits off it). On the circuit as built, at tt, code 15:

| Per tone | IIP3, code 15 | IM3, code 15 | IIP3, aux off | Least VDS over VDsat, M1 | Same, M2 |
|---|---|---|---|---|---|
| -40 dBm | +5.33 dBm | -90.7 dBc | -3.33 dBm | 259 mV | 325 mV |
| -38 dBm | +5.28 dBm | -86.6 dBc | -3.32 dBm | 250 mV | 298 mV |
| -35 dBm | +5.08 dBm | -80.2 dBc | -3.29 dBm | 232 mV | 245 mV |
| -32 dBm | +4.34 dBm | -72.7 dBc | -3.27 dBm | 205 mV | 169 mV |
| -29 dBm | +0.18 dBm | -58.4 dBc | -3.66 dBm | 169 mV | 63 mV |
| -26 dBm | -5.30 dBm | -41.4 dBc | -5.19 dBm | 112 mV | -70 mV |
| -23 dBm | -9.30 dBm | -27.4 dBc | -8.75 dBm | -9 mV | -205 mV |
| -20 dBm | -9.82 dBm | -20.4 dBc | -9.53 dBm | -194 mV | -318 mV |

The input P1dB at code 15 is -14.5 dBm. At ss_cold, code 27, the figure falls from +3.23 dBm at
-38 dBm per tone to -1.55 dBm at -29 dBm (4.79 dB), where before, at code 31, it fell 1.26 dB
from a shallow -1.20 dBm. At -29 dBm the best code still gains 3.8 dB over the aux
off (3.66 dBm), against 8.6 dB at -38 dBm.

## Why the budget stays out of reach
At 1.2 V and 19 dB of gain, d swings about 0.39 V at its trough with two tones of -29 dBm, and
M1 and M2 share what is left of the supply over their VDsat: 232 mV at -29 dBm as built (169 and
63 mV). At -32 dBm, where the figure lies within 1 dB of -38 dBm, M2 keeps 169 mV and M1 205 mV.
Holding that at -29 dBm would ask about 140 mV of each, near 280 mV together, which the cascode at
this supply and gain does not have; moving the cascode gate trades one device for the other, and
less gain (Rq lower) costs the cancellation and the gain row's margin at ss_hot in the model. The
level budget therefore stays in `signoff/pending` as level-range with its best figure.
