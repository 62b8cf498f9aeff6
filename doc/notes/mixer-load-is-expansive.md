# The mixer load is expansive, so the aux device cannot cancel it

## What failed
With the first sizing (M1 at gm/ID 7, VGS 0.72 V) the aux device made IIP3 worse at every
aux gate voltage. The two-tone at -35 dBm per tone gave about 0 dBm with the aux off and
down to -0.2 dBm with it on. The upper IM3 product (2.56 GHz) was 8 dB above the lower one.

## Cause
The output-referred third-order coefficient was split by replacing one part at a time
in a core deck with ideal bias (runs in the session's scratch folder, two-tone transient,
reltol 1e-5, 1 ps step, phase of IM3 taken against the fundamentals):

| Part | Coefficient, upper product | Phase |
|---|---|---|
| M1 alone (ideal cascode, linear 518 ohm load) | 0.019 V^-2 | -168 deg |
| real cascode, added | 0.039 V^-2 | -150 deg |
| mixer on switch, added | 0.074 V^-2 | +9 deg |
| aux device, per 0.1 V of gate | about 0.015 V^-2 | about 0 deg |

The on switch has its source on its own 500 ohm load, so its resistance falls as rfout
falls. Its quadratic term dominates, and it draws a compressive current, which makes
the voltage at rfout expansive. That is the same sign as the weak-inversion aux device.
Only a compressive term (M1, the cascode) can be cancelled by the aux device, and here
the mixer term is about four times M1's own.

## Fix
Not fixed in this cut. M1 was moved to gm/ID 5.3 (VGS 0.81 V), where its g3 is most
negative, and the gain was held at 18.8 dB to keep the mixer term down. The two-tone at the
trimmed code is still limited by a mostly imaginary residue (upper product at -72 to -84
deg), and the 6 dB improvement over aux off is not reached. The next step is to raise the
compressive share of M1 (higher input Q) and to rotate the residue, which the model will
be used for.
