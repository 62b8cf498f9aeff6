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

## Fix
Not found yet. The range ends where d swings M2 into triode, so the directions are less swing at
d for the same gain at rfout, or more VDS for M2 at d's trough: a lower cascode gate, paid for by
M1's headroom (148 mV at -26 dBm at tt, and M1 is the tight device at ss_cold), or a tank that
presents less impedance at d with the mixer's share of the gain kept. The level budget stands in
`signoff/pending` as level-range.
