# Two-tone integration settings

The two-tone testbench takes its transient settings from `SETTINGS` in `suil/twotone.py`:
trapezoidal integration, reltol 1e-5, vntol 1e-7, abstol 1e-13 and a fixed 4 ps step. The
sections below up to "Fewer mirror fingers and trapezoidal integration" were run with gear
integration, maxord 2 and a 2 ps step, the settings of that time.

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

## On the extracted core
The twotone testbench's best code at tt (code 17, -38 dBm per tone, extracted core) was run once
more at reltol 1e-6 with a 1 ps step limit, outside CI. It read +6.85 dBm against +6.83 dBm at
the testbench's own settings, with IM3 at -89.7 dBc in both, and took 952 s against about
350 s in the search.

The passive floor deck now also runs with a known cubic shunt current at its output, whose IM3
lies near -90 dBc, the level of the best code. It reads IIP3 within 0.01 dB of the closed form
in both windows (tests/test_passive_floor.py).

## Settling
A run whose two windows differ by more than 0.5 dB in IM3 is run once more with 60 ns of
settling in place of 20 ns. At ss_hot the upper level at code 31 (IM3 near -71 dBc) differed
by 1.41 dB after 20 ns and by 0.23 dB after 60 ns, and read +3.55 dBm. The aux gate's bias
network (Raux of 24 kohm against roughly 1.2 pF at ga, by hand) has a time constant near 30 ns,
longer than the 20 ns settle, so the search's lower level at code 31 was also run with 100 ns of
settling: +3.59 dBm, windows within 0.06 dB, against +3.53 dBm after 20 ns.

## Coarser steps on the RF devices
To see whether the two-tone transient could run faster on the RF-unit core, CI's deck for code 13
at -38 dBm per tone (tt, extracted, from the clean-clone run of d60751e) was run alone on one
thread with its settings changed one at a time (scratch copies, reduced by the testbench's own
code):

| Setting | Wall time | IIP3 | Windows agree |
|---|---|---|---|
| 2 ps step, reltol 1e-5 (the testbench's) | 596 s | +5.14 dBm | yes, 0.02 dB in IM3 |
| 4 ps step | 342 s | +4.68 dBm | no, 1.60 dB in IM3 |
| 8 ps step | 210 s | -3.08 dBm | yes, 0.01 dB |
| 2 ps step, reltol 1e-4 | 522 s | +5.08 dBm | yes, 0.02 dB |

A coarser step makes distortion of its own, at 8 ps enough to hide the null while both windows
still agree, and a looser reltol saves only 12%. The settings stay as they are; the transient's
cost comes from the extracted core's device count, not from its step.

The same deck with the extracted mirror replaced by its schematic, everything else as extracted,
ran in 348 s against 541 s for the unchanged deck run beside it, and read +5.14 dBm in both. The
extraction writes every finger as a device, and the mirror's PMOS feed, base, top and diode came
out, with their dummies, as 315 fingers of 12 um, so about a third of each transient's time went
to bias devices that carry no signal.

## Fewer mirror fingers and trapezoidal integration
The mirror's PMOS are now drawn in fingers of 48 um at the same current density (5, 58, 1 and 12
fingers for the diode, feed, base and top), and its extraction holds 232 devices in place of 465.
Then CI's deck for code 13 at -38 dBm per tone (tt, from the clean-clone run of f623167) and two
more of its decks were run with the new mirror's extraction swapped in and the settings changed
one at a time (scratch copies, six or seven runs side by side on the 8 cores, so the times
compare only with each other; reduced by the testbench's own code):

| Deck | Mirror | Method, step | Solver | Wall time | IIP3 | IM3 lower, upper |
|---|---|---|---|---|---|---|
| code 13, -38 dBm | 12 um fingers | gear, 2 ps | default | 436 s | +5.14 dBm | -86.3, -86.9 dBc |
| code 13, -38 dBm | 12 um fingers | gear, 2 ps | KLU | 321 s | +5.14 dBm | -86.3, -86.9 dBc |
| code 13, -38 dBm | 12 um fingers | trap, 2 ps | default | 422 s | +5.12 dBm | -86.2, -86.9 dBc |
| code 13, -38 dBm | 12 um fingers | trap, 4 ps | default | 238 s | +5.14 dBm | -86.3, -86.9 dBc |
| code 13, -38 dBm | 48 um fingers | gear, 2 ps | default | 316 s | +5.07 dBm | -86.1, -88.3 dBc |
| code 13, -38 dBm | 48 um fingers | gear, 2 ps | KLU | 230 s | +5.07 dBm | -86.1, -88.3 dBc |
| code 13, -38 dBm | 48 um fingers | trap, 1 ps | KLU | 445 s | +5.05 dBm | -86.1, -88.3 dBc |
| code 13, -38 dBm | 48 um fingers | trap, 4 ps | KLU | 115 s | +5.07 dBm | -86.1, -88.3 dBc |
| code 13, -38 dBm | 48 um fingers | trap, 4 ps | default | 151 s | +5.07 dBm | -86.1, -88.3 dBc |
| code 16, -38 dBm | 48 um fingers | gear, 2 ps | KLU | 237 s | +3.56 dBm | -96.6, -83.1 dBc |
| code 16, -38 dBm | 48 um fingers | trap, 4 ps | KLU | 116 s | +3.56 dBm | -96.6, -83.1 dBc |
| code 0, -32 dBm | 48 um fingers | gear, 2 ps | KLU | 235 s | -1.85 dBm | -60.3, -64.2 dBc |
| code 0, -32 dBm | 48 um fingers | trap, 4 ps | KLU | 120 s | -1.85 dBm | -60.3, -64.2 dBc |

Trapezoidal integration at 4 ps reads within 0.02 dB of gear at 2 ps and of itself at 1 ps, with a
lower product 97 dB under the tones, while gear at 4 ps had moved the null (table above). Gear
damps a resonance by an amount that grows with the step, which lowers the tanks' Q and turns the
phase of MA's term against the residue; the trapezoidal rule keeps an LC's energy and errs only in
phase, by about (2 pi f h)^2 / 12, near 0.03% of frequency at 2.44 GHz and 4 ps. The testbench
therefore runs trap at 4 ps. The passive floor deck reads IM3 at -213.5 dBc with these settings,
and its known cubic load within 0.016 dB of the closed form (tests/test_passive_floor.py).

The redrawn mirror moves code 13 by 0.07 dB (its feed gives 0.7% less current into M1 at tt, from
the finger count and the wider fingers' edges) and cuts the transient's time by 28%.

KLU saves a further 24%, but with its default pivot tolerance two of five transients (tt code 13
and ff_hot code 29) stopped at their first step, and only a pivot tolerance of 1e-2 ran them. The
testbench keeps the default solver, whose runs have not stopped.
