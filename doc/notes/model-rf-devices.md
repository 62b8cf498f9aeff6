# The model on the RF devices

## What changed
M1, MA and M2 are now 24, 10 and 13 identical units in the schematic. The model gathers them
by name (XM1_1 and on) and refuses units that differ. Each device's DC sweep runs on one
instance as wide as all its units together, with as many fingers. Its DC current is the units'
sum, and the kit's mismatch scales with the total gate area, so one draw on it has the spread
of the units' sum. The gate charges of M1 and MA and each device's drain noise are taken from
one unit and scaled by the unit count. Each charge sweep runs in a deck of its own, and every
deck but the noise deck is solved with KLU. Together these took the model testbench at tt from a
first run that was stopped unfinished after 20 minutes to 92 s of wall time. KLU gave the same
figure at every code as the default solver.

## What failed
At tt the model's null lies about two codes above the transistors'. The two-tone testbench on
the extracted core (this revision's search at tt) and the model on the same characterisation:

| Code | Two-tone | Model |
|---|---|---|
| 0 | -2.03 dBm | -2.72 dBm |
| 12 | +3.68 dBm | +2.08 dBm |
| 13 | +5.14 dBm | +3.17 dBm |
| 14 | +4.93 dBm | +4.71 dBm |
| 15 | +4.15 dBm | +6.57 dBm |
| 16 | +3.33 dBm | +4.85 dBm |

With the aux off the model holds within 0.7 dB, but at its own best code (15) it reads 2.42 dB
above the two-tone, against the design's 1 dB. The transistors' null is also broader and
lower, which points at a residue in quadrature that the model does not see.

## Attempts
The DC current of one finger of the extracted core and of the combined device agree to five
digits, so the DC sweeps are not the cause. Attempts 1 and 2 below reran only the charge sweeps on
CI's characterisation at tt and evaluated the model again.

1. Sweep the unit at pre_layout=0, as the extraction writes every finger. The null moved to
   code 16 (+6.25 dBm), further from the transistors'.
2. Take the gate charges of M1 and MA from the drawn core, wiring included, instead of one
   unit alone. The null moved to code 16 (+6.30 dBm) as well.

A sensitivity run of the model on the same tt characterisation (a scratch script that scales
terms of the model, not a change to it) shows which way each term moves the null:

| MA's terms in the model | Best code | IIP3 there |
|---|---|---|
| as characterised | 15 | +6.57 dBm |
| gate charge x0.75 | 16 | +5.84 dBm |
| gate charge x1.25 | 14 | +3.85 dBm |
| gate charge turned 20 degrees later | 18 | +5.03 dBm |
| gate charge turned 20 degrees earlier | 13 | +4.83 dBm |
| drain current x1.15 | 14 | +6.64 dBm |
| drain current turned 10 degrees later | 14 | +4.58 dBm |

Less of MA's gate charge moves the null up, so attempt 1, whose unit at pre_layout=0 carries
less nonlinear gate charge, moved it the wrong way. The transistors act as though MA's gate
charge were larger or earlier, or its drain current later, than the model takes them.

Two diagnostic two-tone runs at tt (-38 dBm per tone, scratch copies of the extracted netlist)
put the cause in MA. With MA's fingers on the plain model and the rest on the RF model, code 13
reads +3.05 dBm and code 15 +4.30 dBm, so the null moves up towards the model's. With M1's
fingers on the plain model instead, code 13 reads +4.87 dBm and code 15 +2.99 dBm, close to the
RF core. The lag of MA's transadmittance is not the cause: an AC run of one finger at code 15's
bias puts y21 less y12 at -1.2 degrees at 2.4 GHz on the RF model and -0.6 degrees on the plain
one.

3. Measure one extracted finger of MA (w 5 um, one finger, pre_layout=0, rfmode=1, as the
   extraction writes it) with two tones at 2.40 and 2.48 GHz and again at a hundredth and a tenth
   of those frequencies, at code 13's and code 15's bias, with the tones on its gate, its drain,
   its source, and all three at once with the amplitudes and phases that the model's network
   gives at -38 dBm per tone (scratch decks). The quasi-static answer at 2.32 GHz, extrapolated
   from the two low frequencies, matches the RF run within 0.5% and 1.4 degrees in the IM3 of
   both the drain and the gate current, under every drive. So MA's non-quasi-static charge
   (swnqs 5 in the kit's RF card), its gate resistance and its body network do not move its own
   third-order currents at 2.4 GHz, and quasi-static sources are right for MA alone. The same
   runs show that the RF card doubles the finger's nonlinear gate charge (IM3 gate current 1.91
   times the plain model's), and that the unit that the model sweeps (the PCell unit at
   pre_layout=1) carries 1.32 times the extracted finger's, which is attempt 1's difference.
   Under the circuit's drives, MA's drain-gate cross terms take 11.5% off its IM3 drain current.
   Nothing in the model was changed.

After three attempts the cause is not in MA's own device model. What is left is how the network
carries MA's terms, which the two plain-model diagnostics tie to MA: the charges that the model
sweeps in one voltage at a time (MA's gate charge against its drain voltage is not in it), and
the extracted core's wiring between MA's fingers and the nodes that the model treats as one.
The row stays in `signoff/pending` with its best figure, 2.42 dB at tt.

## Effect
The agreement row (3 dB at tt) is met. The two-tone search starts at the model's code, so on
the RF devices it needs a second round of transients to reach code 13, which costs CI about
ten minutes.

## At the extreme corners
The model at every corner (`make sweep`) against the twotone testbench (CI at tt, the command of
`make corners` at the others), extracted core, -38 dBm per tone:

| Corner | Model less two-tone, aux off | Two-tone's best code | Model less two-tone there |
|---|---|---|---|
| tt | -0.69 dB | 13 | -1.97 dB |
| ss_cold | +0.06 dB | 31 | +0.49 dB |
| ss_hot | -0.39 dB | 16 | +0.83 dB |
| ff_cold | -0.62 dB | 1 | +1.09 dB |
| ff_hot | -0.49 dB | 29 | +2.46 dB |

The worst corner (ss_cold) holds within 0.5 dB. At ff_hot both read a deep null one code apart
(model code 28, two-tone code 29), and the model's is 2.5 dB deeper.
