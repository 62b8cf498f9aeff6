# M1 had almost no negative g3 at the planned bias

## What failed
At gm/ID of 10, which the first hand design took for strong inversion, the kit's lv NMOS
(l = 0.13 um, VDS = 0.5 V) has a positive g3. The aux device then had nothing to cancel.

## Cause
A DC sweep of a 10 um device (scratch deck, tt, 27 C) puts the g3 zero crossing at
VGS = 0.68 V, gm/ID = 7.8 and 43 uA/um. The most negative g3 per unit current, about
-6.4 V^-3, lies near VGS = 0.8 V, gm/ID = 5.5.

## Fix
M1 is 48 fingers of 1.2 um at 5 mA, about 87 uA/um and VGS = 0.81 V, with a gm of 27 mS.
