# Main replica current error from its VDS

## What failed
A replica at exactly 1/24 of M1's 5 mA put M1 at 4.52 mA at tt (-9.7%).

## Cause
The diode-connected replica sits at its own VGS of about 0.8 V, while M1's drain is at about
0.5 V. The kit's lv NMOS at l = 0.13 um carries noticeably more current at the higher VDS.

## Fix
The replica feed is sized for 231 uA, which the mirror's block check put at 5.0 mA in M1 at
tt and 4.76 to 5.19 mA over the corners. Every NMOS leg of the mirror is a self-cascode, which
cuts its own VDS error from about 9% to about 1%.
