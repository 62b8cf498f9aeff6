# Block checks at the crossings of the ranges

Each block's shortest check was run once, outside CI, by `make crossings` on the schematic of
the final design: slow and cold (ss_cold), fast and hot at the low supply (ff_hot_low, ff at
85 C and 1.08 V), and passives against transistors (ss_bcs_cold with ss devices and bcs
passives at -40 C and 1.08 V, ff_wcs_hot with ff devices and wcs passives at 85 C and 1.32 V).
The DAC check has ideal 4 uA and 46 uA feeds into the two aux replicas, the mirror check has
M1 at a fixed 0.5 V drain, and the core check has a bench replica at 208 uA on M1's gate.

| Check | ss_cold | ff_hot_low | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|
| DAC step, mean (least to most) | 3.91 mV | 5.67 mV (5.55 to 5.79) | 3.87 mV | 5.75 mV (5.61 to 5.89) |
| DAC full-scale settling to half a step | 198 ns | 16 ns | 198 ns | 13 ns |
| Mirror: M1 current | 4.76 mA | 5.15 mA | 4.76 mA | 5.25 mA |
| Mirror: vbc drop | 1.2 mV | 26.3 mV | 1.0 mV | 60.0 mV |
| Mirror: string ends, vbase and vtop | 0.380, 0.501 V | 0.132, 0.309 V | 0.381, 0.501 V | 0.131, 0.310 V |
| Mirror: settling of vbm, vbc and vtop after enable | 445 ns | 339 ns | 440 ns | 334 ns |
| Mirror: supply current with en low | 0.4 nA | 0.49 uA | 0.4 nA | 0.51 uA |
| Core: gm with the aux off | 25.8 mS | 25.1 mS | 25.8 mS | 26.9 mS |
| Core: MA gate voltage at the DC third-order null | 387 mV | 149 mV | 387 mV | 142 mV |

Every block works at every crossing. The passives barely move the devices' figures, because the
string's step is set by the two replicas and not by its resistors. At the hot crossings the
steps spread by 4% over the codes, which was not traced further. The DC null lies inside the string's span (vbase to vtop) at every crossing, so the
range covers the DC cancellation point.

The aux gate's mismatch was taken by `make aux-mismatch`: MA's current at code 16 over 8
fixed-seed samples at tt (schematic) is 0.55 codes (1 sigma), with shifts from -1.76 to 0.00
codes against the run without mismatch.
