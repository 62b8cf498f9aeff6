# SUIL datasheet

SUIL is a 2.4 GHz low-noise amplifier for the receiver of a wireless microcontroller, in IHP
SG13G2 with sg13_lv MOS. It is an inductively degenerated cascode whose third-order distortion
is cancelled by derivative superposition: an auxiliary device MA in weak inversion runs in
parallel with the main device M1 at RF, and its gate bias is set by a 5-bit code. Your radio's
calibration chooses the code after power-up. The amplifier drives a passive mixer through a
cap_cmim coupling capacitor. The coils are lumped models with a Q of 10 and lie outside the drawn
core.

Each figure below names the run that made it and says whether it comes from the extracted core
(the drawn RF core and bias mirrors, extracted, inside the schematic top level) or the model. In
the extracted core every finger of M1, MA and M2 is a device of the kit's RF model (rfmode=1).
*CI* is `.ci/run` on a fresh clone (`signoff run signoff/suil.toml`). *Corners* is the two-tone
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
depends on the corner (table below). The model's code is a starting point: it is the
transistors' best at ss_cold and ss_hot, one code from it at tt and ff_hot and two at ff_cold,
where codes 1 to 4 lie within 0.14 dB, so search at least two codes each side of it.

## Performance

Min and max are over the five corners of the specification (ss and ff at their supply and
temperature extremes, tt at 1.2 V and 27 C), each at the code that the row names.

| Figure | Min | Typ (tt) | Max | Limit | Source, run |
|---|---|---|---|---|---|
| Gain, source EMF to rfout, 2.44 GHz, worst code | 17.89 dB (ss_hot) | 18.85 dB | 19.17 dB | at least 16 dB | extracted, CI |
| Noise figure, 2.44 GHz, source at 290 K, worst code | 1.88 dB | 2.33 dB | 2.75 dB (ss_hot) | at most 5 dB (stretch 3.5 dB at tt) | extracted, .noise, CI |
| S11, 2.40 to 2.48 GHz, worst code | -12.9 dB | -12.2 dB | -11.6 dB (ss_cold) | at most -8 dB | extracted, CI |
| Supply power, code 31 | 5.33 mW | 6.77 mW | 8.36 mW | at most 10 mW at tt | extracted, CI |
| Least Rollett K, 0.1 to 20 GHz, every code, mixer in place | 5.27 (ff_hot) | 6.10 | 8.18 | above 1 | extracted, CI |
| Greatest abs(det S), same span | 0.983 | 0.985 | 0.988 | below 1 | extracted, CI |
| Two-tone IIP3, best code, -38 dBm per tone | -1.20 dBm (ss_cold, code 31) | +5.45 dBm (code 14) | +6.69 dBm (ff_hot, code 29) | stretch 0 dBm at tt | extracted, CI (tt) and corners |
| Input P1dB, one 2.44 GHz tone, best code | -15.6 dBm (ss_cold) | -14.9 dBm | -13.7 dBm (ff_cold, ff_hot) | | extracted, make levels |
| Two-tone IIP3 at tt's best code, smaller of -38 and -32 dBm per tone (the rows' figure) | | +4.25 dBm (code 13), 6.32 dB over the aux off | | at least 6 dB over the aux off at tt | extracted, make twotone on the circuit of 2d9235f |
| Two-tone IIP3 over the aux off | 0.68 dB (ff_cold) | 7.52 dB | 9.06 dB (ff_hot) | at least 6 dB at tt | extracted, CI (tt) and corners |
| Model IIP3, best code | -0.60 dBm (ss_cold, code 31) | +7.14 dBm (code 15) | +9.47 dBm (ff_hot) | at least -4 dBm at the worst corner | model, sweep and CI |
| Model IIP3 under mismatch, 8 samples at tt, each at its own best code | +3.56 dBm | | +7.10 dBm | at least -4 dBm | model, CI |
| Model against the two-tone, tt, model's best code (15) | | 2.64 dB | | at most 3 dB | model and extracted, agreement testbench, CI |
| Gain after enable and a code step, logic acting | 17.67 dB (ss_hot) | 18.75 dB | 19.17 dB | at least 16 dB | extracted, function testbench, CI |
| Gain under mismatch, 8 samples at tt | 18.60 dB | | 19.17 dB | at least 16 dB | extracted, CI |
| Supply power under mismatch, 8 samples at tt | 6.42 mW | | 7.31 mW | at most 10 mW | extracted, CI |
| vaux settling after en or the 31 to 0 step | 379 ns | 565 ns | 1447 ns (ss_cold) | 2 us (design) | extracted, function testbench, CI |
| vaux error left before each tone window | | 0.0001 LSB | 0.021 LSB (ss_cold) | 0.5 LSB (design) | extracted, function testbench, CI |
| Supply current with en low, less iref | 0.029 uA | 0.048 uA | 0.63 uA (ff_hot) | 10 uA (design) | extracted, function testbench, CI |
| Control logic: failed checks, unknown outputs after reset | | 0, 0 | | 0, 0 | RTL in Icarus, logic testbench, CI |
| Control logic: setup and hold slack, slow and fast, 5% derate | | 58.1 ns, 40.2 ns | | at least 0 | flow testbench, CI |
| Control logic: routing and DRC violations | | 0 | | 0 | flow testbench, CI |

The noise figure is from .noise, which ngspice runs with every device and resistor noisy at the
corner's temperature and the source referred to 290 K. On the kit's RF model each device
adds a gate resistance of about 40 ohm besides its fingers' own and a body network, so M1, MA and
M2 are split into 24, 10 and 13 units, each gate contacted at both ends; how the noise divides
among the sources is in `notes/rf-device-noise.md`. The two-tone IIP3 is the lower of the
two IM3 products' figures, from a transient at -38 dBm per tone with both tones' fundamentals and
products on one 12.5 ns window. The supply current with en low is read 1.0 to 1.195 us after the
supply ramp, once it has settled.

## Curves

![Gain and S11](datasheet/gain_s11.png)

Gain and S11 at the trimmed code, extracted core, from the rf testbench's wide sweep at tt,
ss_hot and ff_cold (`make curves`).

![Noise figure](datasheet/noise_figure.png)

Noise figure at the trimmed code, extracted core, .noise, same runs.

![IM3 and IIP3 against input level](datasheet/levels.png)

IM3 and IIP3 against input level per tone at tt (code 13) and ss_cold (code 31), at the best code
and with the aux off, extracted core (`make levels`, table in `datasheet/levels.csv`). The range
ends where M2 leaves saturation at d's negative peaks, near -30 dBm per tone at tt
(`notes/input-range.md`).

![IIP3 against code](datasheet/iip3_code.png)

IIP3 against code at tt, ss_hot and ss_cold: the lines are the model (`make sweep`), the points
are the two-tone testbench on the extracted core at the codes its search ran (CI at tt, the
command of `make corners` elsewhere). The table behind the plot is `datasheet/sweep.csv`, written by
`doc/sweep.py`.

![RF core layout](layout/suil_rf.png)

The drawn RF core, 160.3 by 28.5 um, from `make layout`: the input row below holds M1's 24
units and MA's 10, the cascode row above holds M2's 13, each unit one rfnmos PCell with its gate
contacted at both ends and its own guard ring, abutted on the shared rings. The source plate
(Metal3) runs under the input row, node x between the rows and the drain strap above the cascode
row; the gates leave on Metal4 lines.

## Best codes at each corner

| Corner | Two-tone best code | IIP3 there | Aux off | Model best code | Model IIP3 there |
|---|---|---|---|---|---|
| tt | 14 | +5.45 dBm | -2.07 dBm | 15 | +7.14 dBm |
| ss_cold | 31 | -1.20 dBm | -2.96 dBm | 31 | -0.60 dBm |
| ss_hot | 16 | +0.78 dBm | -3.01 dBm | 16 | +1.63 dBm |
| ff_cold | 1 | +1.15 dBm | +0.47 dBm | 3 | +2.35 dBm |
| ff_hot | 29 | +6.69 dBm | -2.37 dBm | 28 | +9.47 dBm |

Two-tone codes come from CI at tt and from the corners' runs elsewhere, each search starting at
the model's code; model codes come from `make sweep`. At ss_cold the best code is a second null
at the top of the range (`notes/top-of-range-null.md`), and at ff_cold codes 1 to 4 lie within
0.14 dB of each other, so the code matters little there. With the aux off the model holds the
two-tone within 0.8 dB at every corner. At the two-tone's best code it reads 0.8 dB low at tt,
0.6 and 0.9 dB high at ss_cold and ss_hot, and 1.1 and 0.6 dB high at ff_cold and ff_hot
(`notes/model-rf-devices.md`). Two-tone figures come from the CI run of 2d9235f at tt and from
the command of `make corners` on the same commit elsewhere.

## The third-order analysis for this process and band

The published analysis of the method ("Modified derivative superposition method for linearizing
FET low-noise amplifiers", V. Aparin and L. E. Larson, IEEE Transactions on Microwave Theory and
Techniques, February 2005) takes the third-order term A3 of the input device pair alone,
degenerated by Ls. The second-order products that return through Ls make A3 complex, and Ls is
chosen so that A3 is nearly real, where the aux device's positive g3 can cancel it. Redone here
by the method of nonlinear currents on the whole network (`suil/volterra.py`, `suil/model.py`),
five things changed.

1. **The mixer's term.** The on switch's source follows rfout, so the switch is a nonlinear
   resistor carrying the whole output swing. Its third-order term is expansive, the same sign as
   MA's, so MA cannot cancel it. M1's compressive term must outweigh it first.
2. **The input Q.** M1's term at rfout grows as the square of the input network's voltage gain,
   while the switch's does not, so the input Q was raised, to about 2.1 on the kit's RF devices
   (Lg 13.5 nH, Ls 0.15 nH), where Lg's loss and the devices' gate resistance cost noise. The
   same gain carries MA's gate current to the drain (finding 13 of the design review): at tt and
   code 15, MA's gate charge moves IM3 by about a third as much as all of M1's and MA's drain
   currents (table below).
3. **The loaded tank.** An unloaded tank of Q 10 turns the phase of the output-side terms by up
   to 40 degrees between 2.32 and 2.56 GHz, so the lower and upper products null at different
   codes. Rq loads it to a Q near 3.3, so that both products null near one code.
4. **Ls below its planned window.** With the input Q set by Lg, the 50 ohm real part needs only
   0.15 nH, under the 0.45 to 0.7 nH that the published choice of A3's phase asks for. Ls is now
   too small to set that phase.
5. **Where A3's phase now comes from.** The model at tt (`make sweep`'s tt characterisation,
   broken down by `doc/breakdown.py`) gives A3's pieces at code 0, at the two-tone's best code 14
   and at the model's best code 15, each as the change when that source and its interactions with
   the others are taken out:

| Source, with its interactions | Code 0 | Code 14 | Code 15 |
|---|---|---|---|
| M1's drain current (vgs, vds, source and cross terms) | 0.31 at 121 degrees | 0.32 at 122 degrees | 0.32 at 122 degrees |
| MA's drain current | 0 | 0.16 at -8 degrees | 0.18 at -7 degrees |
| M2, driven by its gate, x and d | 0.04 at 17 degrees | 0.05 at 28 degrees | 0.05 at 29 degrees |
| On switch of the mixer | 0.10 at 35 degrees | 0.10 at 34 degrees | 0.10 at 34 degrees |
| MA's gate charge | 0 | 0.12 at -105 degrees | 0.13 at -105 degrees |
| Other charges (M1's gate, x, d, vbc, rfout) | 0.07 at 103 degrees | 0.07 at 103 degrees | 0.07 at 103 degrees |
| All together | 0.25 at 135 degrees | 0.04 at 132 degrees | 0.02 at 132 degrees |

The unit is the IM3 phasor at rfout over F1^2 conj(F2), the product of the tones' phasors, in
1/V^2; it depends on neither the time origin nor the level. Taken alone at code 15, M2's term is as
large as M1's (0.26 at -115 degrees against 0.26 at 164 degrees), because its distortion escapes
through node x's capacitance, which grows with the 520 um cascode, but its second-order
interaction with M1 takes most of it back. A3's phase is therefore set by M1's own term with its
products through x and the source, turned by the mixer's and the charges' terms, and not by Ls.
MA's drain term and its gate charge together have to line up against that sum, which they do at
tt and ff_hot but less well at ss_hot and not at the cold corners, where the aux device gains
0.7 to 1.8 dB over the aux off. On the kit's RF devices the two-tone's null lies a code below
the model's at tt; one finger of MA alone is quasi-static at 2.4 GHz on the RF model, so the
cause lies in how the network carries MA's terms, not yet found (`notes/model-rf-devices.md`). The same effect, a phase between the paths that moves
with bias, is the subject of "Third-order distortion cancellation considering phase difference in
a 60 GHz band CMOS low-noise amplifier" (Seo, Minami, Okada and Matsuzawa, introduction and
simulation sections), which corrects it with a transmission line at 60 GHz.

## Open items

These stand in `signoff/pending` and CI prints them:

- The model's null lies a code above the two-tone's at tt: 2.64 dB apart at the model's code,
  under the specification's 3 dB and over the design's 1 dB (`notes/model-rf-devices.md`).
- The best codes at ss_cold, ff_cold and ff_hot lie within 3 codes of an end of the range, short
  of the design's budget (`notes/top-of-range-null.md`).
- Headroom at ss_hot and ff_hot (98 and 95 mV against the design's 100 mV) and the aux device's
  small gain over the aux off at the cold corners and ss_hot
  (`notes/headroom-at-the-extremes.md`, `notes/cold-corner-cancellation.md`).
- The planted fault that writes the cascode gate's bypass at a tenth is caught by no row, and
  stands as a listed miss.
