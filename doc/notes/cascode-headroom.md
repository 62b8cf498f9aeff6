# M1 headroom at slow and cold

## What failed
With M2 at 160 um, the mirror's block check gave M1 only 61 mV of VDS over VDsat at ss,
-40 C and 1.08 V (75 mV at ss, 85 C), against the 100 mV budget, even with no drop on vbc.

## Cause
At 5 mA and -40 C, M2's VGS including body effect is 0.74 V and M1's VDsat is 0.28 V, so
node x cannot rise above about 0.34 V.

## Fix
M2 is 320 um (128 fingers), which the block check put at 114 mV (ss, -40 C) and 136 mV
(ss, 85 C). The vbc drop was cut to about 10 mV. The wider cascode adds capacitance at x
and at d, so the tank was retuned (Ld 4.0 nH, Ct 0.73 pF).
