# Design variants for the cancellation at every corner and over the input range

## What failed
On the circuit of commit 16ccbea the aux device gained 1.54 dB over the aux off at ss_cold,
0.66 dB at ff_cold, 3.34 dB at ss_hot and 2.59 dB at ff_hot (two-tone, smaller of the -38 and
-32 dBm figures, extracted core), against the design's 6 dB; the best code sat at 31 at ss_cold
and 1 at ff_cold; and at tt the best code's IIP3 fell 5.4 dB from -38 to -29 dBm per tone.

## How the variants were compared
Each variant was first run on the model at the five corners. Passive variants on nodes that the
model already holds were run on the characterisations of `make sweep` (circuit of 16ccbea) with
the element's admittance scaled, or an element's admittance added, and every code solved again
(a scratch script of the session; no new ngspice run). Those elements carry no DC current, so the
operating points stand. Variants that move a bias or add a node were characterised afresh: the
model testbench at each corner (`signoff sim signoff/suil.toml model --corner C`) on a scratch
copy of the project with the change, core drawn and extracted. Only the chosen variants went to
the twotone testbench. Figures are model best code, IIP3 at that code and improvement over the aux
off, at -38 dBm per tone where the two-tone is quoted.

## Model runs on the passives (circuit of 16ccbea)

| Variant | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| As built | 15, +7.14, 9.90 | 31, -0.60, 2.36 | 16, +1.63, 5.03 | 3, +2.35, 2.66 | 28, +9.47, 12.34 |
| Cex x2 | 16, +8.08, 9.96 | 31, +0.86, 3.07 | 17, +2.49, 5.00 | 4, +3.16, 2.74 | 28, +10.19, 12.26 |
| Cex x3 (S11 -7.3 dB) | 17, +9.55, 10.46 | 31, +2.45, 3.79 | 19, +3.77, 5.25 | 6, +4.21, 2.98 | 28, +9.53, 10.67 |
| Ls x2 | 15, +6.33, 7.96 | 31, -0.18, 1.60 | 15, +2.35, 4.73 | 1, +2.89, 1.99 | 28, +8.95, 10.68 |
| Ls x0.3 | 15, +6.34, 9.96 | 31, -0.90, 2.94 | 16, +1.09, 5.24 | 4, +1.95, 3.23 | 28, +7.32, 11.04 |
| Cc x0.5 | 22, +5.95, 9.11 | 31, -0.70, 2.52 | 21, +1.68, 5.40 | 7, +2.44, 3.15 | 24, +1.36, 4.62 |
| Cc x2 | 13, +6.56, 9.04 | 31, -0.93, 1.85 | 14, +1.59, 4.77 | 1, +2.36, 2.40 | 31, +7.09, 9.67 |
| 2 pF from s to ground | 15, +6.40, 9.05 | 31, -0.70, 2.17 | 16, +1.60, 4.92 | 2, +2.16, 2.35 | 28, +8.87, 11.63 |
| s trapped at 4.88 GHz (0.5 nH) | 16, +6.62, 9.39 | 31, -0.14, 2.74 | 16, +1.90, 5.24 | 4, +2.99, 3.44 | 27, +7.01, 9.86 |

No change of the input network, the aux coupling or the source node lifts the cold corners past
about 3.8 dB. The model's third-order breakdown (doc/breakdown.py on the same characterisations)
shows why: with the aux off, the residue holds M1's term (0.31 at 121 degrees at tt) and M2's
(0.04 at 17 degrees at tt, but 0.15 at -83 degrees at ss_cold and 0.08 at -53 degrees at ff_cold).
M2's current, which grows when cold and slow, is what turns the cold residue real while MA's line
stays near -50 degrees.

A diagnostic, not a design: with M2's nonlinear current scaled by 0.3 in the model, the
improvement reads 9.25 dB at tt, 7.28 at ss_cold, 7.66 at ss_hot, 9.78 at ff_cold and 10.59 at
ff_hot, all codes inside the range but ss_cold's (30).

## Attempt 1: resonate node x
M2's third-order source voltage drives node x's 0.68 pF (most of it M2's own gate capacitance),
about 95 ohm at 2.44 GHz, against M2's 1/gm of 13 ohm. A coil from x to a DC block puts the
parallel resonance's 920 ohm (Q of 10) there instead. Model, coil from x through 10 pF to ground:

| Lx | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 4 nH | 14, +3.79, 7.58 | 31, +1.20, 5.91 | 16, +0.10, 4.78 | 6, +3.90, 6.05 | 16, +5.14, 8.29 |
| 5 nH | 14, +5.01, 8.59 | 31, +0.98, 5.18 | 16, +0.83, 5.20 | 6, +4.53, 6.30 | 16, +7.63, 10.74 |
| 6 nH | 14, +5.42, 8.84 | 31, +0.70, 4.55 | 16, +1.19, 5.34 | 5, +4.87, 6.34 | 17, +8.18, 11.25 |
| 7 nH | 15, +5.57, 8.87 | 31, +0.48, 4.08 | 16, +1.37, 5.36 | 5, +4.87, 6.12 | 17, +7.49, 10.53 |
| 9 nH | 15, +5.97, 9.11 | 31, +0.19, 3.50 | 16, +1.52, 5.32 | 4, +4.48, 5.44 | 17, +6.40, 9.39 |

A grid over Lx (5 to 7 nH), Cc, Ls, Lg and Cex with the model's S11 at every corner held under
-11 dB put the least improvement at 5.3 dB (Lx 6 nH, Cc x0.6, Lg x1.05, Cex x0.8). Raising Rq
reached 6.4 dB but took S11 to -9 dB and the gain up by 1.2 dB, which costs the input range.

Built as Lx 6 nH, Cb 10 pF, Cc 0.6 pF and Cex x0.8, first with Lg by mistake at 12.9 nH in place
of 14.2 nH (the grid's scale read the wrong way). That first build, characterised afresh: model
18, +5.99, 9.81 at tt; 31, +0.89, 5.21 at ss_cold; 19, +1.46, 6.02 at ss_hot; 9, +5.24, 7.19 at
ff_cold; 23, +8.40, 11.90 at ff_hot, but the model's S11 at 2.44 GHz read -9.1 dB at tt and
-8.2 dB at ff_hot, which the grid had not predicted for 14.2 nH. Two-tone on the extracted core
(twotone testbench, smaller of the two levels):

| Corner | Best code | IIP3 | Aux off | Improvement | Before |
|---|---|---|---|---|---|
| tt | 16 | +4.25 dBm | -3.15 dBm | 7.40 dB | 6.32 dB |
| ss_cold | 31 | -0.95 dBm | -3.70 dBm | 2.75 dB | 1.54 dB |
| ss_hot | 17 | +0.15 dBm | -4.07 dBm | 4.22 dB | 3.34 dB |

The resonator helps every corner run, but the two-tone gains less than the model at the slow
corners (2.75 against 5.21 dB at ss_cold, 4.22 against 6.02 dB at ss_hot), and at ss_hot codes 16
to 20 read within 0.5 dB of each other. The levels testbench at tt, code 16: +5.04 dBm at -38 dBm
per tone and -0.64 dBm at -29 dBm, a drop of 5.68 dB, with M2 at 31 mV over VDsat at -29 dBm: the
resonator does nothing for the input range.

## Attempt 2: a lower cascode gate at the higher supplies
The mirror's drop resistor Rdrop went from 9.2 to 30 um long. The diode stack that it feeds
conducts only at the higher supplies, so vbc falls by 53 mV at tt (19 mV before), 130 mV at
ff_hot (51 mV before), 91 mV at ff_cold (36 mV before) and 28 mV at ss_hot (10 mV before), and by
3.6 mV at ss_cold (1.2 mV before); schematic op of the mirror alone at each corner, a scratch deck
of the session. With attempt 1's first build, model: 19, +5.52, 9.61 at
tt; 31, +0.83, 5.19 at ss_cold; 20, +0.98, 5.74 at ss_hot; 10, +5.88, 8.27 at ff_cold; 24, +3.77,
7.88 at ff_hot. The levels testbench at tt, code 17: +4.25 dBm at -38 dBm per tone and +0.38 dBm
at -29 dBm, a drop of 3.87 dB, with M2 at 63 mV and M1 at 168 mV over VDsat at -29 dBm.

## Attempt 3: a wider DAC span
Mtop went from 8 to 4 fingers, so the string spans a density ratio near 240 in place of 120 and
each code steps about 0.18 nUt. With attempt 1's first build, model: 15, +5.69, 9.51 at tt; 25,
-0.03, 4.29 at ss_cold; 16, +1.42, 5.97 at ss_hot; 7, +5.83, 7.78 at ff_cold; 20, +8.30, 11.79 at
ff_hot: every best code at least 6 codes from an end, ss_cold's on the second null.

## The three together, as built
The design takes all three: Lx 6 nH and Cb 10 pF at node x, Cc 0.6 pF, Cex a fifth smaller and
Lg back at 14.2 nH, Rdrop 30 um and Mtop at 4 fingers (commit 08f9123). Model (`make sweep`) and
two-tone on the extracted core (the twotone testbench with the command of `make twotone` and
`make corners`, smaller of the -38 and -32 dBm figures; tt's run came from a scratch copy of the
same circuit):

| Corner | Model code, IIP3, improvement | Two-tone code | IIP3, -38 / -32 dBm | Aux off | Improvement | Before (16ccbea) |
|---|---|---|---|---|---|---|
| tt | 16, +5.21, 9.18 dB | 15 | +5.28 / +4.34 dBm | -3.32 dBm | 7.66 dB | 6.32 dB, code 13 |
| ss_cold | 26, +0.60, 4.67 dB | 27 | +3.23 / +1.07 dBm | -3.47 dBm | 4.54 dB | 1.54 dB, code 31 |
| ss_hot | 27, +0.80, 5.39 dB | 29 | +1.80 / +1.96 dBm | -4.11 dBm | 5.91 dB | 3.34 dB, code 15 |
| ff_cold | 8, +4.63, 6.88 dB | 7 | +4.68 / +4.78 dBm | -1.41 dBm | 6.09 dB | 0.66 dB, code 1 |
| ff_hot | 20, +3.67, 7.55 dB | 19 | +3.80 / -0.06 dBm | -3.95 dBm | 3.89 dB | 2.59 dB, code 24 |

Every corner gains, and the least IIP3 on the smaller figure rises from -1.42 dBm (ss_cold) to
-0.06 dBm (ff_hot). ff_cold now meets the design's 6 dB; tt keeps the specification's row with
1.66 dB to spare. Still short: ss_cold (4.54 dB), ss_hot (5.91 dB) and ff_hot (3.89 dB), whose
-32 dBm figure falls 3.9 dB below its -38 dBm one, and ss_hot's best code, 29, lies two codes from
the top. Headroom with the tone on (function testbench, extracted, a run of the session on this
circuit): M2 keeps 160 mV at ff_hot (95 mV before) and M1 104 mV at ss_hot (126 mV before); the
replica feed still keeps 98.2 mV at ss_hot, which the cascode gate does not reach.

The match pays for the wider span: at code 31, where MA now carries twice the current, S11 at
2.48 GHz reads -9.65 dB at ss_cold and -10.2 dB at tt (rf testbench, extracted, worst code, CI
run of 08f9123; the specification's row is -8 dB, the design's budget -12 dB at tt and -10 dB at
the worst corner, -12.2 and -11.6 dB before), and code 0 at 2.40 GHz reads -10.5 dB at ff_hot. The model puts the two ends of the band and of the code range on either side of the
match: Lg 2% lower moves ss_cold to -10.5 dB but ff_hot to -9.6 dB, and no Lg and Cex in the grid
(Lg x0.96 to x1, Cex x0.8 to x1) holds both under -10 dB.

The agreement testbench in CI (08f9123) reads 1.19 dB at tt (model +5.21 dBm, two-tone
+4.02 dBm at code 16), against 2.64 dB before.
