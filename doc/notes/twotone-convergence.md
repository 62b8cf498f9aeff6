# Two-tone integration settings

The two-tone testbench takes its transient settings from `SETTINGS` in `suil/twotone.py`:
gear integration, maxord 2, reltol 1e-5, vntol 1e-7, abstol 1e-13 and a fixed 2 ps step.

## Convergence run
The run used a core deck with the same devices, coils, mixer and tones as the testbench (ideal
bias sources in place of the mirror and the DAC, scratch folder of the session), at an aux gate
voltage where the upper and lower IM3 products are both near their null, -78 dBc at -35 dBm per
tone. That is the case most exposed to solver error. Each setting ran 10 ns of settling and two
12.5 ns windows.

| reltol | vntol | Step | IIP3, first window | IIP3, second window | CPU |
|---|---|---|---|---|---|
| 1e-5 | 1e-7 | 1 ps | 4.01 dBm | 3.96 dBm | 4.7 s |
| 1e-4 | 1e-6 | 1 ps | 4.04 dBm | 3.99 dBm | 3.7 s |
| 1e-6 | 1e-8 | 1 ps | 4.04 dBm | 3.96 dBm | |
| 1e-5 | 1e-7 | 2 ps | 4.00 dBm | 3.95 dBm | 2.9 s |
| 1e-5 | 1e-7 | 0.5 ps | 4.02 dBm | 3.96 dBm | |
| 1e-6 | 1e-8 | 0.5 ps | 4.02 dBm | 3.96 dBm | |

Every setting agrees within 0.1 dB, so the 2 ps step was taken with the tighter reltol of 1e-5.
The all-passive deck of `tests/test_passive_floor.py` shows IM3 at -234 dBc with these settings,
far below the -110 dBc that the testbench needs. The passive deck reacts to the step, because a
10 ps step there gave -66.5 dBc.
