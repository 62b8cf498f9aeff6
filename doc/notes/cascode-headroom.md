# M1 headroom at slow and cold

## What failed
With M2 at 160 um, the mirror's block check gave M1 only 61 mV of VDS over VDsat at ss,
-40 C and 1.08 V (75 mV at ss, 85 C), against the 100 mV budget, even with no drop on vbc.

## Cause
At 5 mA and -40 C, M2's VGS including body effect is 0.74 V and M1's VDsat is 0.28 V, so
node x cannot rise above about 0.34 V.

## Fix
M2 was first doubled to 320 um (128 fingers), which the mirror's block check put at 114 mV
(ss, -40 C) and 136 mV (ss, 85 C), and the vbc drop was cut to about 10 mV. The function
testbench, with the 2.44 GHz tone on, still read 60 mV at ss, -40 C, so M2 was doubled again to
640 um (256 fingers) in moderate inversion. That also keeps x still, which took the cascode's
share out of the third-order term (doc/notes/mixer-load-is-expansive.md).

The drop and the cascode were reworked again at the corners (doc/notes/headroom-at-the-extremes.md).
