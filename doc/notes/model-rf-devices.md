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
digits, so the DC sweeps are not the cause. Both attempts below reran only the charge sweeps on
CI's characterisation at tt and evaluated the model again.

1. Sweep the unit at pre_layout=0, as the extraction writes every finger. The null moved to
   code 16 (+6.25 dBm), further from the transistors'.
2. Take the gate charges of M1 and MA from the drawn core, wiring included, instead of one
   unit alone. The null moved to code 16 (+6.30 dBm) as well.

More gate charge moves the model's null up, so the transistors see less of MA's charge at
2.44 GHz than a quasi-static sweep gives.

Two diagnostic two-tone runs at tt (-38 dBm per tone, scratch copies of the extracted netlist)
put the cause in MA. With MA's fingers on the plain model and the rest on the RF model, code 13
reads +3.05 dBm and code 15 +4.30 dBm, so the null moves up towards the model's. With M1's
fingers on the plain model instead, code 13 reads +4.87 dBm and code 15 +2.99 dBm, close to the
RF core. The lag of MA's transadmittance is not the cause: an AC run of one finger at code 15's
bias puts y21 less y12 at -1.2 degrees at 2.4 GHz on the RF model and -0.6 degrees on the plain
one. MA's gate resistance, its body network behind rbulk and rwell, and the RF model's larger
charge width (dwq) are the terms left to bring into the model.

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
(model code 28, two-tone code 29), and the model's is 2.5 dB deeper. The kit's RF model card
sets swnqs to 5 with rfmode=1, so each finger's channel charge is non-quasi-static, and it adds
the body network (rbulk, rwell, rjuns, rjund); the model's sources are quasi-static and take the
body at vss, which fits the gap's sign at tt (the transistors see less of MA's charge). Bringing
those terms in is the third attempt, not made yet.
