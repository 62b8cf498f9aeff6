# DAC settling read short at loose tolerances

## What failed
At ss, -40 C the full-scale settling of vaux read 338 ns with ngspice's default
trapezoidal integration and reltol 1e-3.

## Cause
The tree's time constant near 0.55 V is set by five weak transmission gates, and the loose
tolerance let the solver take steps that skipped most of the tail.

## Fix
The DAC block check and the function testbench run gear integration at reltol 1e-4, where
the same case reads 697 ns. Tighter settings (reltol 1e-5) agree within 5 ns.
