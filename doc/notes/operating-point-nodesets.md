# Operating points of the whole amplifier

## What failed
The rf testbench took 110 to 311 s of CPU a run, and the stability testbench 40 to 135 s, most of
it before any AC point. Every `ac`, `noise` and `sp` solves the operating point again, and on the
whole amplifier (extracted core, mirror, DAC tree and logic) Newton's method from the default
start failed each time and ngspice fell back to dynamic gmin stepping, about 2 s an operating
point. The rf testbench solves 64 of them (AC and noise at 32 codes).

## Fix
Each testbench first solves one operating point at code 0 and writes every node of suil_lna,
then enters them as `.nodeset` lines ahead of its analyses (`nodesets` in `suil/bench.py`). A
node set only seeds the first Newton pass and is then released, so the solution is the same.
At tt the rf deck, run without its two idle transients, took 107 s before and 38 s with the
node sets (6 of its 64 operating points still fell back to gmin stepping), and every AC output
agreed within 3e-5 over all 32 codes. The stability testbench then took 32 s of CPU at tt.
