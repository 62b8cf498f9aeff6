# Cancellation in the 0.8 V version

## What failed
With the first tuning of the transformer and the input (Lp 1.8 nH, Cx1 36 um, Ls 0.55 nH,
Lg 14.2 nH, Cex 3.6 um, Cc 20 um and the 1.2 V amplifier's tank), the aux device gained only
4.1 dB over the aux off at tt: -3.02 dBm at code 0 and +1.08 dBm at code 12, at -38 dBm per
tone. The lower IM3 product fell to about -100 dBm near codes 15 to 18, while the upper one
bottomed out near -91 dBm at code 11 or 12 and rose again, so neither nulled deeply at the best
code. Single changes of Ls, Cc, Cx1, Lsec, Lp, Rq, Ct, Lg or a capacitor at x2 each gave 2.1 to
4.6 dB.

The runs were scratch two-tone transients of suil_lna_lv at tt with the project's two-tone
reduction (suil.bench.settled_transient), through `signoff sim` on the schematic, at codes 0
and 8 to 18, one level unless both are given.

## Cause
The IM3 phasors at rfout, with their phases taken against the fundamentals, show the cause. The
residue is IM3 with the aux off, and the aux line is the change from code 0 to code 12:

| Product | Residue | Aux line |
|---|---|---|
| Lower (2.32 GHz) | 21.2 at 127 degrees | 13.0 at -58 degrees |
| Upper (2.56 GHz) | 14.8 at 130 degrees | 11.6 at -84 degrees |

The lower residue lies within 5 degrees of the aux line, so it nulls deeply. The upper lies
34 degrees off, so it cannot fall below about 0.56 of its residue, and it nulls at a smaller
code because it is smaller. Codes 0 and 12 alone predict 4.09 dB for the first tuning, and the
scan measured 4.08 dB. Most of MA's cancelling term reaches the output through MA's third-order
gate current into the gate node gm, whose impedance turns by about 30 degrees between the two
products (492 ohm at 7 degrees at 2.32 GHz, 444 ohm at -22 degrees at 2.56 GHz). With MA's gate
driven from an ideal copy of gm (a diagnostic), the aux line shrank from 13 to 5 and the gap
between the products fell from 26 to 11 degrees. With MA's drain held still it was still
20 degrees, and a linear 518 ohm load in place of the mixer left the aux lines where they were.

## Fix
Two passives turn the products against each other, and neither is enough alone:
- x1 tuned a little above the band (Lp from 1.8 to 1.6 nH) turns the upper residue clockwise
  against the lower, which closes the gap from 29 to about 20 degrees.
- A lighter load on the tank (Rq from 5.2 to 13 um, about 900 ohm) raises the lower residue and
  leaves the upper where it is, so both products reach their floors near one code.
Cc went from 20 to 24 um to put the best code near 12, and Lg (14.9 nH) and Cex (4.2 um) were
retuned to hold S11 under -8 dB at code 31 at ss_cold.

| Variant (one scratch run each) | Aux off | Best code | IIP3 there, smaller of -38 and -32 dBm | Improvement |
|---|---|---|---|---|
| first tuning, -38 dBm only | -3.02 dBm | 12 | +1.08 dBm | 4.1 dB |
| Rq 13 um, Lp 1.6 nH, Lg 15.2 nH | -3.68 dBm | 14 | +2.01 dBm | 5.7 dB |
| the same with Cc 24 um | -3.52 dBm | 12 | +2.82 dBm | 6.3 dB |
| the same with Cex 4.2 um, variant D | -3.14 dBm | 12 | +3.23 dBm | 6.4 dB |
| D with Cx1 38 um and Lg 14.9 nH | -2.42 dBm | 11 | +3.11 dBm | 5.5 dB |
| D with Cx1 37 um, codes 0 and 12 | -2.75 dBm | 12 | +3.39 dBm | 6.1 dB |
| D with Lg 14.9 nH, codes 0 and 12 (built) | -3.23 dBm | 12 | +3.05 dBm | 6.3 dB |

The built tuning holds x1 within 16 degrees of real at tt and the slow corners, but x1 reads up
to 24 degrees at the fast corners, over the design's 20. A larger Cx1, which turns x1 back
towards real, cut the improvement, so the angle stands in `signoff/pending`. The improvement
is short of the design's 8 dB at tt. The two-tone search in CI gives the built circuit's figure.

## At the extreme corners
`make corners CONFIG=signoff/suil_lv.toml` ran the two-tone search at the four extreme corners
on the built circuit (commit 2784293, schematic), each centred on code 12 and limited to 14
transients. The target reports a failure at every corner, because `signoff sim` also judges
the rows meant for tt there (iip3_gain at 6 dB), and the figures below are those that each
search printed.

| Corner | Best code | IIP3 at -38 and -32 dBm per tone | Aux off, smaller | Improvement | Search |
|---|---|---|---|---|---|
| tt (CI) | 12 | +3.31, +3.05 dBm | -3.23 dBm | 6.28 dB | both neighbours lower |
| ss_cold | 8 | -1.14, -1.51 dBm | -3.26 dBm | 1.75 dB | stopped at 14 transients, still rising towards code 7 |
| ss_hot | 10 | +2.57, +2.18 dBm | -2.15 dBm | 4.33 dB | both neighbours lower |
| ff_cold | 8 | +0.37, +0.37 dBm | -3.34 dBm | 3.71 dB | stopped at 14 transients, still rising towards code 7 |
| ff_hot | 12 | -0.11, -3.44 dBm | -4.54 dBm | 1.10 dB | both neighbours lower |

Away from tt the version cancels far less than the 1.2 V amplifier, whose improvements at the
same corners are 4.5 to 6.1 dB. At both cold corners the best code lies below 8, so the search
from code 12 did not reach it. At ff_hot the -32 dBm figure falls 3.3 dB under the -38 dBm one,
and with the aux off the upper product's slope is 3.40, so the amplifier's own large-signal
behaviour already shows at -32 dBm there. At ss_cold the upper product's slope with the aux off
reads -0.02 between the two levels, which means that product sits near a null of its own at
code 0; it was not traced further. The cause of the narrow cancellation over corners, whether
the gate node's turn between the products or x1's tuning, is not found yet.
