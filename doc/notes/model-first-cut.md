# Model: first cut against the two-tone

The model's first cut read the extracted core's admittances at every code correctly (gain within
0.2 dB and NF within 0.05 dB of the rf testbench at tt), but its third-order terms were wrong.
At tt it gave -7.63 dBm with the aux off against -3.79 dBm from the two-tone testbench, and its
best code was no better than 1.5 dB over the aux off, where the transistors give 10.6 dB.

## How it was found

The two-tone testbench's phasors give an invariant that neither the time origin nor the tones'
phases change: the lower IM3 phasor over (F1^2 conj F2), with F1 and F2 the tones' phasors at
rfout, and the upper one likewise. Set beside the model's, and with each nonlinear source turned
on alone, it split the error among the sources. Two small testbenches then checked one source
each against a transient of its own (0.1 and 0.3 mA two-tone currents into an isolated piece).
These were one-off decks run beside the model while it was mended, and are not kept in the
project:

| Piece | Model, first cut | Model, fixed | Transient |
|---|---|---|---|
| Mixer load alone, current into rfout | 0.38 at -177 degrees | 0.093 at 7 degrees | 0.091 at 2 degrees |
| Drawn core, current into x, tank at d, tt | 0.077 at -118 degrees | 0.065 at -125 degrees | 0.063 at -120 degrees |
| Same, ff_cold | 0.117 at -108 degrees | 0.100 at -111 degrees | 0.100 at -108 degrees |

## Causes and fixes

1. The on switch was fitted in its two node voltages. In the circuit its source follows rfout to
   within 6%, so its vds is a small difference of two large swings, and the fit's third-order
   terms, each good to a few percent, cancelled to the wrong sign. The switch is now fitted in
   its vds and its source voltage.
2. Only each node's own capacitance was made nonlinear. M2's channel charge reaches d as well as
   x, so the charge at every terminal is now fitted against each swept voltage (the gates on M1
   and MA alone, x and d on the drawn core, rfout on the mixer), from AC runs at each step.
3. The cascode's sweep had 4 mV steps in x and 40 mV steps in d, and its cross terms moved by a
   factor of 3 with the fit window at ff_cold. At 2 mV and 10 mV they hold within 0.5% from a
   window of 20 to 40 mV.
4. Thirty-two copies of the drawn core in one deck took 3.2 GB, and eight mismatch samples at once
   ran the machine out of memory. One copy is now altered code by code, which also cut the model
   testbench from about 170 s to 30 to 41 s of CPU.

## What is left

Away from the null the model holds the transistors within 0.5 dB at tt (code 0: -3.50 against
-3.79 dBm; code 7, the earlier search's probe in the CI run before the model: -1.45 against
-1.94 dBm) and at ss_hot (code 12: -2.41 against -2.38 dBm).
Near the null its residue is turned about 15 degrees from the transistors', so its null is
shallower and lies two to three codes low: best code 14 at tt where the two-tone search finds 17.
At the cold corners, where the cascode's term is three times M1's and the residue is what is left
of their difference, the model reads 2 to 4 dB low. The two-tone search therefore only starts at
the model's code and steps outward by transients.

## A third attempt that was dropped

Every terminal's charge was then fitted on a grid of two voltages at once (M1 and MA in gate and
drain, the core in x and d, the switch in vds and source), so that cross terms such as M2's
charge against x and d together entered the model. At tt it turned the residue further from the
transistors' (162 degrees against 157 degrees before and 145 degrees from the two-tone), moved
the best code to 13, and took 306 s of CPU for the capacitance runs alone, so it was taken out.
This is the third of the recorded attempts at the model's figures at the cold corners, whose row
stays in `signoff/pending`.
