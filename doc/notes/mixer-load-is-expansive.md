# The mixer load is expansive, so the aux device could not cancel it

## What failed
With the first sizing the aux device made IIP3 worse at every code. The twotone testbench at tt
gave +0.78 dBm at the best code against +1.00 dBm with the aux off, an improvement of -0.22 dB
against the 6 dB that the specification asks for. The upper IM3 product was 8 dB above the lower.

## Cause
The output-referred third-order coefficient was split by replacing one part at a time in a core
deck with ideal bias (scratch runs, two-tone transient at -35 dBm per tone, IM3 phase taken
against the fundamentals):

| Part | Coefficient, upper product | Phase |
|---|---|---|
| M1 alone (ideal cascode, linear 518 ohm load) | 0.019 V^-2 | -168 deg |
| real cascode at 320 um, added | 0.039 V^-2 | -150 deg |
| mixer on switch, added | 0.074 V^-2 | +9 deg |
| aux device, per 0.1 V of gate | about 0.015 V^-2 | about 0 deg |

The on switch has its source on its own 500 ohm load, so its resistance falls as rfout falls. It
draws a compressive current, which makes the voltage at rfout expansive. That is the same sign as
the weak-inversion aux device, which can only cancel a compressive term, and the mixer term was
about four times M1's own. The cascode added a large term of its own because node x sat low and
moved, so M1's drain conductance took part.

A second cause showed once M1 dominated: the lower and upper IM3 products needed different codes.
M1's contribution reaches rfout through the tank at the tone frequencies, while the mixer's is
made at rfout, so their relative phase turns with the tank's phase. With a tank Q near 8 that
turn was about 40 degrees in opposite directions for the two products.

## Fix
Three recorded attempts, each a two-tone at -38 dBm per tone on the whole schematic at tt:

| Attempt | Change | Aux off | Best code | Improvement |
|---|---|---|---|---|
| 1 | first sizing: Cex 0.33 pF, Lg 8.5 nH, Ls 0.6 nH, M2 320 um, Ld 4 nH | +1.00 dBm | +0.78 dBm (code 5) | -0.22 dB |
| 2 | input Q near 3 (Cex 0.045 pF, Lg 15.5 nH, Ls 0.15 nH), M2 640 um, Cbc 20 pF | -3.98 dBm | +1.76 dBm (code 15) | 5.7 dB |
| 3 | as 2, with the tank loaded to a Q near 3 (Ld 3 nH, Rq 290 ohm) | -4.35 dBm | +2.57 dBm (code 17) | 6.9 dB |

Attempt 1 is the twotone testbench run. Attempts 2 and 3 are code scans made with the same
transient and reduction in a scratch copy of the project. The figure of the final design comes
from the twotone testbench, as quoted in the README. The higher input Q raises M1's compressive
share as its square, so the net third-order term before the aux is compressive and the aux has
something to cancel. The wider cascode holds x high and still. The loaded tank keeps both IM3
products' nulls near one code. The cost is the noise figure, which rose from 2.0 dB to 2.5 dB at
tt, mostly from the longer Lg.
