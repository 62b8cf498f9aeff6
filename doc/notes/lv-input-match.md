# Input match of the 0.8 V version with a real x1

## What failed
The 0.8 V version's first cut kept the 1.2 V input network (Lg 14.2 nH, Cex 3.6 um, Ls 0.15 nH)
and tuned the transformer so that x1 looked nearly real. With Lp of 4 nH and Lsec of 4 nH, and
Cx1 shrunk until x1 read 115 to 120 ohm within 10 degrees of real, S11 at tt read +4.4 dB at
code 16, so the input had a negative resistance. With Cx1 at 30 um x1 read 62 ohm at about -60
degrees and S11 -6.0 dB. The runs were scratch AC decks of suil_lna_lv at tt through
`signoff sim`, on the schematic, with a test current into x1 for its impedance.

## Cause
M1's gate-drain capacitance feeds x1's swing back to the gate. The input network's gate-source
voltage lags the gate voltage, so a real load at x1 gives a feedback current with a negative real
part at the gate, and it grows with x1's impedance. With x1 near 55 ohm and real the input's real
part fell from the 50 ohm of the 1.2 V amplifier to about 10 ohm once Lg was retuned for zero
reactance (Lp 2 nH, Lsec 2.5 nH, Cx1 32 um). Turning off the aux gate's coupling (Cc 1 um) left
the input at -17 ohm, so the effect is M1's own. Cutting the coupling to k of 0.01 did not remove
it either, so it does not pass through M2.

## Fix
The source coil sets the input's real part as gm1 Ls over the gate capacitance, so Ls went from
0.15 to 0.55 nH, and x1 was brought under 50 ohm with Lp of 1.8 nH, Lsec of 2 nH and Cx1 of
36 um (about 1.9 pF). Lg was retuned with the version's core in place.

| Lp, Lsec, Cx1, Ls (Lg for zero reactance) | Input at 2.44 GHz | x1 | S11 | Gain |
|---|---|---|---|---|
| 2.0 nH, 2.5 nH, 32 um, 0.15 nH (14.56 nH) | 11 ohm | 57 ohm, -11 to +3 deg | -3.1 dB | 21.8 dB |
| 2.0 nH, 2.5 nH, 32 um, 0.30 nH (14.67 nH) | 21 ohm | 53 ohm, -6 to +6 deg | -6.8 dB | 20.3 dB |
| 2.0 nH, 2.5 nH, 32 um, 0.50 nH (14.86 nH) | 33 ohm | 49 ohm, -1 to +9 deg | -12.3 dB | 18.8 dB |
| 1.8 nH, 2.0 nH, 37 um, 0.55 nH (14.2 nH) | 44 ohm | 48 ohm, -12 to -2 deg | -16.1 dB | 18.6 dB |

Figures at tt, code 16, on the schematic, from the scratch AC decks. A capacitive x1 raises the
input's real part further, but the design keeps x1 within 20 degrees of real, so the larger Ls
carries the match. The cost is about 2 dB of gain against the nearly real x1 at 0.15 nH and a
different third-order balance, since Ls is one of the terms that set A3's phase.
