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

## Rerun on the bias of 08f9123
The table above predates the diode stack of the cascode gate, Rdrop of 30 um, Mtop at 4 fingers
and node x's coil. `make crossings` was run again on the schematic of the same blocks as they
stand since 08f9123.

| Check | ss_cold | ff_hot_low | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|
| DAC step, mean | 3.91 mV | 5.67 mV | 3.87 mV | 5.75 mV |
| DAC full-scale settling to half a step | 198 ns | 16 ns | 198 ns | 13 ns |
| Mirror: M1 current | 4.71 mA | 5.11 mA | 4.71 mA | 5.22 mA |
| Mirror: vbc drop | 3.6 mV | 71.9 mV | 3.0 mV | 150.2 mV |
| Mirror: string ends, vbase and vtop | 0.380, 0.528 V | 0.134, 0.343 V | 0.382, 0.528 V | 0.132, 0.345 V |
| Mirror: settling of vbm, vbc and vtop after enable | 690 ns | 528 ns | 671 ns | 520 ns |
| Mirror: supply current with en low | 0.4 nA | 0.066 uA | 0.4 nA | 0.090 uA |
| Core: gm with the aux off | 26.2 mS | 25.3 mS | 26.2 mS | 27.1 mS |
| Core: MA gate voltage at the DC third-order null | 386 mV | 147 mV | 386 mV | 141 mV |

The DAC check still feeds the aux replicas with its own ideal 4 and 46 uA, so its step is the
string's at those currents and not the mirror's wider span. Every block works at every
crossing. At ff, 85 C and 1.08 V the cascode gate drops 71.9 mV, between tt's 53 mV and
ff_hot's 130 mV, so M2 keeps less room there than at ff_hot. The function testbench at that
crossing is below.

The function testbench at ff, 85 C and 1.08 V on the extracted core (`signoff sim
signoff/suil.toml function --corner ff_hot --at vdd=1.08`) gives 17.59 dB of gain, 357 ns of
settling and 0.70 uA with en low. With the -26 dBm tone on, M2 keeps 109 mV of VDS over VDsat,
M1 128 mV, the replica feed 217 mV and the DAC top 604 mV, so every device keeps the 100 mV
budget at this crossing, with M2 the closest, as expected from its smaller gate drop.
