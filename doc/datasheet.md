# SUIL datasheet

SUIL is a 2.4 GHz low-noise amplifier for the receiver of a wireless microcontroller, in IHP
SG13G2 with sg13_lv MOS. It is an inductively degenerated cascode whose third-order distortion
is cancelled by derivative superposition: an auxiliary device MA in weak inversion runs in
parallel with the main device M1 at RF, and its gate bias is set by a 5-bit code. Your radio's
calibration chooses the code after power-up and again whenever the temperature or supply has
moved. The amplifier drives a passive mixer through a cap_cmim coupling capacitor. The coils are
lumped models with a Q of 10 and lie outside the drawn core.

Each figure below names the run that made it and says whether it comes from the extracted core
(the drawn RF core and bias mirrors, extracted, inside the schematic top level) or the model. In
the extracted core every finger of M1, MA and M2 is a device of the kit's RF model (rfmode=1).
*CI* is `.ci/run` on a fresh clone of commit 08f9123 (`signoff run signoff/suil.toml`). *Corners* is the two-tone
testbench run at each extreme corner outside CI, as `make corners` runs it. *Sweep* is `make
sweep`.

## Pins

| Pin | Direction | Description |
|---|---|---|
| rfin | input | 50 ohm RF input, DC-blocked on chip by Cin |
| rfout | output | RF output after the cmim Cout, into the mixer |
| iref | input | 50 uA reference current into a diode-connected NMOS |
| en | input | enable, active high |
| code0 to code4 | input | aux bias code, code0 is the LSB; code 0 turns MA off |
| vdd, vss | supply | 1.08 to 1.32 V |

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 1.08 | 1.20 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Reference current iref | | 50 | | uA |
| Signal band | 2.40 | 2.44 | 2.48 | GHz |
| Source impedance | | 50 | | ohm |

The load is the mixer: two 20/0.13 um sg13_lv switches at rfout, one on (gate at 1.2 V) and
one off, each into 500 ohm.

## Use

Hold en low while vdd ramps. With en low the bias and DAC currents are off and the DAC's tree
selects leaf 0, so MA is off whatever the code pins hold. Raise en, then set the code. vaux
settles within 2 us of en or of a code step. Choose the code by measuring IM3 at a few codes
around the typical best code and taking the one where both products are lowest. The best code
depends on the corner (table below). It also moves with temperature and supply on one chip, so
repeat the search whenever either has moved since the last one. A code chosen at 27 C and held
at -40 C gives no improvement over the aux device off. The model's code is a starting point: it
is one code from the transistors' best at tt, ss_cold, ff_cold and ff_hot and two at ss_hot, so
search at least two codes each side of it.

## Performance

Min and max are over the five corners of the specification (ss and ff at their supply and
temperature extremes, tt at 1.2 V and 27 C), each at the code that the row names. They do not
bound the crossings of supply and temperature. At ff, 85 C and 1.08 V the two-tone IIP3 and its
improvement over the aux off read lower than at ff_hot.

| Figure | Min | Typ (tt) | Max | Limit | Source, run |
|---|---|---|---|---|---|
| Gain, source EMF to rfout, 2.44 GHz, worst code | 18.22 dB (ss_hot) | 19.02 dB | 19.30 dB | at least 16 dB | extracted, CI |
| Noise figure, 2.44 GHz, source at 290 K, worst code | 1.91 dB | 2.35 dB | 2.76 dB (ss_hot) | at most 5 dB (stretch 3.5 dB at tt) | extracted, .noise, CI |
| S11, 2.40 to 2.48 GHz, worst code | -10.6 dB | -10.2 dB | -9.6 dB (ss_cold) | at most -8 dB | extracted, CI |
| Supply power, code 31 | 5.46 mW | 6.87 mW | 8.31 mW | at most 10 mW at tt | extracted, CI |
| Least Rollett K, 0.1 to 20 GHz, every code, mixer in place | 5.21 (ff_hot) | 5.84 | 7.75 | above 1 | extracted, CI |
| Greatest abs(det S), same span | 0.983 | 0.986 | 0.988 | below 1 | extracted, CI |
| Two-tone IIP3, best code, smaller of -38 and -32 dBm per tone | -0.06 dBm (ff_hot, code 19) | +4.34 dBm (code 15) | +4.68 dBm (ff_cold, code 7) | stretch 0 dBm at tt | extracted, CI (tt) and corners |
| Input P1dB, one 2.44 GHz tone, best code | -15.6 dBm (ss_cold) | -14.5 dBm | -12.9 dBm (ff_hot) | | extracted, make levels |
| Two-tone IIP3 over the aux off, smaller figures | 3.89 dB (ff_hot) | 7.66 dB | 7.66 dB (tt) | at least 6 dB at tt | extracted, CI (tt) and corners |
| Model IIP3, best code | +0.60 dBm (ss_cold, code 26) | +5.21 dBm (code 16) | +5.21 dBm (tt) | at least -4 dBm at the worst corner | model, sweep and CI |
| Model IIP3 under mismatch, 8 samples at tt, each at its own best code | +3.43 dBm | | +6.84 dBm | at least -4 dBm | model, CI |
| Model against the two-tone, tt, model's best code (16) | | 1.19 dB | | at most 3 dB | model and extracted, agreement testbench, CI |
| Gain after enable and a code step, logic acting | 18.03 dB (ss_hot) | 18.95 dB | 19.21 dB | at least 16 dB | extracted, function testbench, CI |
| Gain under mismatch, 8 samples at tt | 18.69 dB | | 19.13 dB | at least 16 dB | extracted, CI |
| Supply power under mismatch, 8 samples at tt | 6.29 mW | | 7.09 mW | at most 10 mW | extracted, CI |
| vaux settling after en or the 31 to 0 step | 239 ns | 499 ns | 1459 ns (ss_cold) | 2 us (design) | extracted, function testbench, CI |
| vaux error left before each tone window | | 0.0001 LSB | 0.038 LSB (ss_cold) | 0.5 LSB (design) | extracted, function testbench, CI |
| Supply current with en low, less iref | 0.28 uA | 0.36 uA | 0.80 uA (ff_hot) | 10 uA (design) | extracted, function testbench, CI |
| Control logic: failed checks, unknown outputs after reset | | 0, 0 | | 0, 0 | RTL in Icarus, logic testbench, CI |
| Control logic: setup and hold slack, slow and fast, 5% derate | | 58.1 ns, 40.2 ns | | at least 0 | flow testbench, CI |
| Control logic: routing and DRC violations | | 0 | | 0 | flow testbench, CI |

The noise figure is from .noise, which ngspice runs with every device and resistor noisy at the
corner's temperature and the source referred to 290 K. On the kit's RF model each device
adds a gate resistance of about 40 ohm besides its fingers' own and a body network, so M1, MA and
M2 are split into 24, 10 and 13 units, each gate contacted at both ends; how the noise divides
among the sources is in `notes/rf-device-noise.md`. The two-tone IIP3 is the lower of the
two IM3 products' figures, the smaller of its transients at -38 and -32 dBm per tone, with both tones' fundamentals and
products on one 12.5 ns window. The supply current with en low is read 1.0 to 1.195 us after the
supply ramp, once it has settled.

## Curves

![Gain and S11](datasheet/gain_s11.png)

Gain and S11 at the trimmed code, extracted core, from the rf testbench's wide sweep at tt,
ss_hot and ff_cold (`make curves`).

![Noise figure](datasheet/noise_figure.png)

Noise figure at the trimmed code, extracted core, .noise, same runs.

![IM3 and IIP3 against input level](datasheet/levels.png)

IM3 and IIP3 against input level per tone at tt (code 15) and ss_cold (code 27), at the best code
and with the aux off, extracted core (`make levels`, table in `datasheet/levels.csv`). The range
ends where M2 leaves saturation at d's negative peaks, near -30 dBm per tone at tt
(`notes/input-range.md`).

![IIP3 against code](datasheet/iip3_code.png)

IIP3 against code at all five corners: the lines are the model (`make sweep`), the points
are the two-tone testbench on the extracted core at the codes its search ran (`make twotone`'s command at tt, the
command of `make corners` elsewhere). The table behind the plot is `datasheet/sweep.csv`, written by
`doc/sweep.py`.

![RF core layout](layout/suil_rf.png)

The drawn RF core, 160.3 by 28.5 um, from `make layout`: the input row below holds M1's 24
units and MA's 10, the cascode row above holds M2's 13, each unit one rfnmos PCell with its gate
contacted at both ends and its own guard ring, abutted on the shared rings. The source plate
(Metal3) runs under the input row, node x between the rows and the drain strap above the cascode
row; the gates leave on Metal4 lines.

## Best codes at each corner

| Corner | Two-tone best code | IIP3 there, smaller of -38 and -32 dBm | Aux off | Improvement | Model best code | Model IIP3 there |
|---|---|---|---|---|---|---|
| tt | 15 | +4.34 dBm | -3.32 dBm | 7.66 dB | 16 | +5.21 dBm |
| ss_cold | 27 | +1.07 dBm | -3.47 dBm | 4.54 dB | 26 | +0.60 dBm |
| ss_hot | 29 | +1.80 dBm | -4.11 dBm | 5.91 dB | 27 | +0.80 dBm |
| ff_cold | 7 | +4.68 dBm | -1.41 dBm | 6.09 dB | 8 | +4.63 dBm |
| ff_hot | 19 | -0.06 dBm | -3.95 dBm | 3.89 dB | 20 | +3.67 dBm |

Two-tone codes come from the twotone testbench with the command of `make twotone` and `make
corners` on the circuit of 08f9123, each search starting at the model's code; model codes come
from `make sweep` on the same circuit. At ss_cold and ss_hot the best code is the second null
near the top of the range (`notes/top-of-range-null.md`). With the aux off the model holds the
two-tone within 0.9 dB at every corner at -38 dBm per tone. At the two-tone's best code it reads
0.4 to 1.9 dB low at tt, ss_hot, ff_cold and ff_hot, and 4.2 dB low at ss_cold, where the
second null is sharp in the model and a code off the transistors' (README).

## The third-order analysis for this process and band

The published analysis of the method ("Modified derivative superposition method for linearizing
FET low-noise amplifiers", V. Aparin and L. E. Larson, IEEE Transactions on Microwave Theory and
Techniques, February 2005) takes the third-order term A3 of the input device pair alone,
degenerated by Ls. The second-order products that return through Ls make A3 complex, and Ls is
chosen so that A3 is nearly real, where the aux device's positive g3 can cancel it. Redone here
by the method of nonlinear currents on the whole network (`suil/volterra.py`, `suil/model.py`),
six things changed.

1. **The mixer's term.** The on switch's source follows rfout, so the switch is a nonlinear
   resistor carrying the whole output swing. Its third-order term is expansive, the same sign as
   MA's, so MA cannot cancel it. M1's compressive term must outweigh it first.
2. **The input Q.** M1's term at rfout grows as the square of the input network's voltage gain,
   while the switch's does not, so the input Q was raised, to about 2.1 on the kit's RF devices
   (Lg 14.2 nH, Ls 0.15 nH), where Lg's loss and the devices' gate resistance cost noise. The
   same gain carries MA's gate current to the drain (finding 13 of the design review): at tt and
   code 15, MA's gate charge moves IM3 by nearly as much as MA's drain current (table below).
3. **The loaded tank.** An unloaded tank of Q 10 turns the phase of the output-side terms by up
   to 40 degrees between 2.32 and 2.56 GHz, so the lower and upper products null at different
   codes. Rq loads it to a Q near 3.3, so that both products null near one code.
4. **Ls below its planned window.** With the input Q set by Lg, the 50 ohm real part needs only
   0.15 nH, under the 0.45 to 0.7 nH that the published choice of A3's phase asks for. Ls is now
   too small to set that phase.
5. **Node x resonated.** M2's own third-order current leaves through node x's capacitance (0.68
   pF, most of it M2's gate). Taken alone it is as large as M1's, and its second-order
   interaction with M1 takes most of it back at tt, but not when cold and slow: on the circuit
   before the resonator it read 0.15 at -83 degrees at ss_cold against 0.04 at 17 degrees at tt,
   which turned the cold residue real while MA's line stayed near -50 degrees. A 6 nH coil from x
   through 10 pF to vss resonates that capacitance, and M2's term now stays between 0.07 and 0.11
   at every corner (table below, doc/notes/cancellation-variants.md).
6. **Where A3's phase now comes from.** The model at each corner (`make sweep`'s
   characterisations, broken down by `doc/breakdown.py`) gives A3's pieces with the aux off and at
   the two-tone's best code, each as the change when that source and its interactions with the
   others are taken out. At tt:

| Source, with its interactions | Code 0 | Code 15 |
|---|---|---|
| M1's drain current (vgs, vds, source and cross terms) | 0.31 at 147 degrees | 0.32 at 146 degrees |
| MA's drain current | 0 | 0.20 at -13 degrees |
| M2, driven by its gate, x and d | 0.08 at 27 degrees | 0.10 at 26 degrees |
| On switch of the mixer | 0.09 at 39 degrees | 0.09 at 39 degrees |
| MA's gate charge | 0 | 0.16 at -106 degrees |
| Other charges (M1's gate, x, d, vbc, rfout) | 0.09 at 114 degrees | 0.09 at 114 degrees |
| All together | 0.32 at 136 degrees | 0.05 at 161 degrees |

And at every corner, with the aux off and at the two-tone's best code:

| Corner | All together, code 0 | M1 | M2 | MA's drain, best code | MA's gate charge, best code | All together, best code |
|---|---|---|---|---|---|---|
| tt | 0.32 at 136 | 0.31 at 147 | 0.08 at 27 | 0.20 at -13 (code 15) | 0.16 at -106 | 0.05 at 161 |
| ss_cold | 0.30 at 147 | 0.37 at 150 | 0.09 at -37 | 0.17 at 5 (code 27) | 0.10 at 164 | 0.14 at 110 |
| ss_hot | 0.44 at 147 | 0.47 at 161 | 0.07 at 12 | 0.17 at 0 (code 29) | 0.14 at -134 | 0.14 at 151 |
| ff_cold | 0.20 at 134 | 0.23 at 128 | 0.09 at 6 | 0.12 at -13 (code 7) | 0.10 at -104 | 0.05 at 155 |
| ff_hot | 0.37 at 141 | 0.33 at 152 | 0.11 at 49 | 0.23 at -12 (code 19) | 0.15 at -108 | 0.07 at 153 |

The unit is the IM3 phasor at rfout over F1^2 conj(F2), the product of the tones' phasors, in
1/V^2, and angles are in degrees; it depends on neither the time origin nor the level. A3's
phase is set by M1's own term with its products through x and the source, turned by the
mixer's and the charges' terms, and not by Ls. With x resonated, the residue with the aux off
lies between 134 and 147 degrees at every corner, where on the circuit before it ran from 135
degrees at tt to 166 degrees at ss_cold. MA's drain term and its gate charge together line up
against it at tt and at ff_cold on the main null. At the slow corners the best code lies on the
second null near the top of the range, where MA's gate charge turns (164 degrees at ss_cold), and
at ss_cold it leaves 0.14 at 110 degrees. At ff_hot the -38 dBm null is deep (+3.80 dBm) but the
-32 dBm figure falls to -0.06 dBm, so its improvement on the smaller figure is 3.9 dB. On the
kit's RF devices the two-tone's null lies a code below the model's at tt; one finger of MA alone
is quasi-static at 2.4 GHz on the RF model, so the cause lies in how the network carries MA's
terms, not yet found (`notes/model-rf-devices.md`). The same effect, a phase between the paths
that moves with bias, is the subject of "Third-order distortion cancellation considering phase
difference in a 60 GHz band CMOS low-noise amplifier" (Seo, Minami, Okada and Matsuzawa,
introduction and simulation sections), which corrects it with a transmission line at 60 GHz.

**What ends the input range.** At tt's best code (15) IIP3 holds within 1 dB of its -38 dBm
figure up to -32 dBm per tone (+5.28 and +4.34 dBm) and falls to +0.18 dBm at -29 dBm and
-5.30 dBm at -26 dBm, where every code reads near the aux off (`make levels` on 08f9123,
extracted). M2 leaves saturation at d's negative peaks: its least VDS over VDsat falls from
298 mV at -38 dBm to 63 mV at -29 dBm and -70 mV at -26 dBm, while M1 keeps 169 and 112 mV. At
1.2 V and 19 dB of gain the two devices share about 230 mV of headroom at the -29 dBm trough,
and the cascode gate only moves it between them; the mixer's off switch, which turns on at
rfout's negative peaks, takes about 1.3 dB more at -26 dBm (a diagnostic run on the circuit
before, `notes/input-range.md`). At ss_cold's code 27 the figure falls from +3.23 dBm at
-38 dBm to -1.55 dBm at -29 dBm.

## The 0.8 V version

The 0.8 V version (top cell suil_lna_lv) serves a radio whose RF supply comes from a 0.8 V buck
converter. At 0.72 V a cascode cannot keep M1 and M2 both in saturation, so each draws its own
current from vdd and a transformer carries M1's drain current into M2's source. M1, MA, the DAC
and the logic are those of the 1.2 V amplifier. The version is a first cut on the schematic: its
core is not drawn yet and it has no model yet.

```
 vdd ────────────┬──────────────────┬──────────────────────────────┐
                 Lp ═k 0.7═ Lsec     Ld ∥ Rq ∥ Ct                   │
 rfin ─Cin─Lg─┬─gm── M1 ── x1 ─┘    │         │                     │
              │      MA (drain x1)   x2 ─ M2 ─ d ── Cout ── rfout ──► mixer
              Cex    Cx1 to vss      │   (common gate, vbc2, Cbc2)
              s ── Ls ── vss         Lsec returns x2 to vss
 vdd_d: iref ─► suil_mirror_lv ─► vbm, vbc2, vtop, vbase ─► suil_dac ─► vaux
 vdd_d: en, code[4:0] ─► suil_ctrl
```

| Pin | Direction | Description |
|---|---|---|
| rfin, rfout, iref, en, code0 to code4 | as in the 1.2 V amplifier | en and the code pins are driven from the vdd_d domain |
| vdd | supply | 0.72 to 0.88 V, feeds M1, MA, M2 and their coils only |
| vdd_d | supply | 1.08 to 1.32 V, feeds the bias mirror, the DAC and the logic |
| vss | supply | ground |

The mirror and the DAC need vdd_d because M1's replica sits at a VGS of 0.81 V at tt and 0.86 V
at ss, above the lowest vdd. Bring vdd_d up before vdd or with it, and hold en low until both
are inside their ranges. With vdd_d down the bias is off, so M1 and M2 draw no current from
vdd, but every select is low and vaux is undefined. The function testbench ramps both supplies
together with en low; the case of vdd up and vdd_d down was not simulated.

M1's drain x1 returns to vdd through the primary Lp (1.6 nH), padded by Cx1 (about 1.9 pF),
and M2's source x2 returns to vss through the secondary Lsec (2 nH), with k of 0.7. The pair is
tuned together against M2's input so that x1 stays near 40 ohm, which keeps M1's drain-to-gate
gain near 1.3, against about 0.4 by hand estimate in the 1.2 V amplifier, whose node x sees
M2's 1/gm. M2 runs at about
4.9 mA, about twice its peak signal current at -29 dBm per tone, with its gate from two fingers of its
own device in the mirror.

**What changes in the third-order analysis.** x1 replaces the 1.2 V amplifier's node x. At the
80 MHz spacing x1 sees little more than Lp's series loss, 2.6 ohm at 18 degrees, where node x
saw M2's 1/gm of about 13 ohm, so the second-order products at the spacing barely move x1. At
2f x1 sees 27.7 ohm at -46 degrees, mostly Cx1, where node x saw its resonator's 180 ohm. At the
tones x1 is near 40 ohm, three times node x, so M1's drain swing and its gate-drain feedback are
larger: a real x1 took away most of the input's real part, and Ls had to rise from 0.15 to
0.55 nH to restore it (`notes/lv-input-match.md`). With Ls back in the window that the published
analysis uses, it again turns A3's phase. What limits the cancellation is a difference between
the two products: MA's term reaches the output mostly through its gate current into the gate
node, whose impedance turns by about 30 degrees between 2.32 and 2.56 GHz, so the aux line
points in different directions for the lower and upper products while the residue does not.
Tuning x1 a little above the band and loading the tank lightly turn the two residues against
each other until both null near one code (`notes/lv-cancellation.md`). The figures at x1 are from
AC runs of the schematic at tt, code 12.

| Figure, schematic, CI run of 90a3fc0 | Min | Typ (tt) | Max | Limit |
|---|---|---|---|---|
| Gain, source EMF to rfout, 2.44 GHz, worst code | 18.65 dB (ff_hot) | 19.88 dB | 20.28 dB | at least 16 dB |
| Noise figure, 2.44 GHz, source at 290 K, worst code | 2.14 dB | 2.63 dB | 3.07 dB (ss_hot) | at most 5 dB |
| Worst S11, 2.40 to 2.48 GHz, worst code | -11.9 dB | -11.5 dB | -9.8 dB (ss_cold) | at most -8 dB |
| Supply power over vdd and vdd_d, code 31 | 7.64 mW | 8.95 mW | 10.44 mW (ff_hot) | at most 10 mW at tt |
| x1's impedance in the band, codes 0 and 31 | | 41.8 ohm, 14.1 deg | 43.4 ohm (ss_hot), 23.5 deg (ff_hot) | design: 50 ohm, 20 deg |
| Least Rollett K, 0.1 to 20 GHz, every code | 7.05 (tt) | 7.05 | | above 1 |
| Two-tone IIP3 at the best code (13), smaller of -38 and -32 dBm per tone | | +3.25 dBm | | stretch 0 dBm |
| Improvement over the aux off | | 6.51 dB | | at least 6 dB at tt |
| vaux settling after enable or the 31 to 0 step | 277 ns | 618 ns | 1815 ns (ss_cold) | 2 us |
| Current from both supplies with en low | 0.02 uA | 0.06 uA | 2.04 uA (ff_hot) | 10 uA |

The version's two-tone at the extreme corners (`make corners CONFIG=signoff/suil_lv.toml` on
2784293, schematic, with M2's feed at 34 fingers) gives 1.75 dB over the aux off at ss_cold
(code 8), 4.33 dB at ss_hot (code 10), 3.71 dB at ff_cold (code 8) and 1.10 dB at ff_hot
(code 12), so the cancellation holds at tt alone for now. Its model is not built yet, so the model's rows and the code sweep are not
given, and the level sweep was not run.

## Open items

These stand in `signoff/pending` and CI prints them:

- The model against the two-tone at tt: 1.19 dB apart at the model's code 16 (CI), under the
  specification's 3 dB and over the design's 1 dB (`notes/model-rf-devices.md`).
- The aux device gains 4.54 dB over the aux off at ss_cold, 5.91 dB at ss_hot and 3.89 dB at
  ff_hot, short of the design's 6 dB, after three recorded attempts
  (`notes/cancellation-variants.md`).
- ss_hot's best code, 29, lies two codes from the top of the range, short of the design's three.
- At tt the best code's IIP3 at -29 dBm per tone lies 5.09 dB under its -38 dBm figure, against
  the design's 1 dB (`notes/input-range.md`).
- Headroom of the replica feed at ss_hot, 98 mV against the design's 100 mV
  (`notes/headroom-at-the-extremes.md`).
- S11 at code 31 and 2.48 GHz reads -9.6 dB at ss_cold and -10.2 dB at tt against the design's -10 and -12 dB (the
  specification's -8 dB is met), and the DAC's step at -40 C is 4.77 mV against the design
  review's 4 mV, both the price of the wider span.
- The planted fault that writes the cascode gate's bypass at a tenth is caught by no row, and
  stands as a listed miss.
- The 0.8 V version has no model and no drawn core yet. Its x1 reads up to 23.5 degrees from
  real at the fast corners against the design's 20, its S11 misses the design's -12 and -10 dB as the 1.2 V amplifier does, and its
  cancellation reaches the design's 6 dB at tt only.
