# Supply current with en low in the function testbench

## What failed
The function testbench read supply_off_ua from 150 to 195 ns after the supply ramp, with en
rising at 200 ns. At tt it gave 0.34 uA, which is mostly the current of the circuit still
settling after the ramp and not its leakage.

## Cause
With en low, the supply current keeps falling for microseconds after the ramp. The table
gives the mean current in each window of a run with en held low for 5 us.

| Window | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.15 to 0.20 us | 0.337 uA | 0.234 uA | 1.292 uA |
| 0.8 to 1.0 us | 0.061 uA | 0.035 uA | 1.053 uA |
| 1.0 to 1.2 us | 0.052 uA | 0.028 uA | 1.051 uA |
| 2.0 to 2.5 us | 0.034 uA | 0.013 uA | 1.050 uA |
| 4.50 to 4.95 us | 0.025 uA | 0.006 uA | 1.050 uA |

At ff_hot the leakage dominates and has settled within 0.1% by 1 us. At tt and ss_cold the
current is a few tens of nA at most, and it is still falling at 5 us. The nodes that the off
mirror leaves floating move over the same time. At ss_cold, for example, vtop falls from
0.32 V at 0.2 us to 0.22 V at 4.9 us.

## Fix
En is held low until 1.2 us, and the current is integrated from 1.0 to 1.195 us. Every later
time in the testbench moved by 1 us, so the settling intervals and tone windows are as before.
Where the tail remains (tt and ss_cold), the whole reading is at most 0.053 uA, against a
10 uA limit. You can hold en low longer, but each microsecond adds about 10 s of CPU time to
a run of about 2 minutes at tt.

If you move the enable time, move the read window and the constants in the measures with
it.
