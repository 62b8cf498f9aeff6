# SUIL

SUIL is a 2.4 GHz low-noise amplifier IP for the receiver of a wireless microcontroller, in
IHP SG13G2 with sg13_lv MOS at 1.08 to 1.32 V and -40 to 85 C. It is an inductively
degenerated cascode linearised by derivative superposition. The main device M1 runs in strong
inversion, where its g3 is negative. An auxiliary device MA in weak inversion, in parallel at RF,
supplies a positive g3 that cancels it. MA's gate is set by a 5-bit resistor-string DAC, so the
radio can trim the cancellation point after power-up and again whenever the temperature or
supply moves. The input is a 50 ohm port across 2.40 to 2.48 GHz, and the output is ac-coupled
through a cap_cmim into a passive mixer.

```
 vdd ────────────────────────────┬───────────────────────────┐
                                 Ld (coil, Q 10) ∥ Rq ∥ Ct    │
 rfin ─Cin─Lg─┬──── gm ──┐       │                            │
              │          │    d ─┴─ Cout ── rfout ──► mixer   │
             Cex   Rbm   M1 ── x ── M2 (gate vbc, Cbc to vss)  │
              │     │    │     └─ Lx (coil) ── Cb ── vss      │
              │    vbm   │   Cc                               │
              │          │   gm ─┤├─ ga ── MA (drain x, source s)
              s ─────────┴── Ls (coil) ── vss    ga ── Raux ── vaux
 iref (50 uA) ─► suil_mirror ─► vbm, vbc, vbase, vtop ─► suil_dac ─► vaux
 en, code[4:0] ─► suil_ctrl ─► sel[4:0], selb[4:0], bias_en, bias_en_b
```

The RF core (M1, MA and M2) and the bias mirrors are drawn with the kit's PCells and signed
off as drawn blocks. M1, MA and M2 are the kit's RF devices (rfmode=1), 24, 10 and 13 units of
its rfnmos PCell, each with its gate contacted at both ends and its own guard ring, and the main
replica in the mirror is one more of M1's units. Every row of the specification simulates their
extracted netlists inside suil_lna, in which every finger of an RF device is a device of the
kit's RF model. The DAC and the coils stay schematic, with estimated wire loads on the DAC's and the
control's nets. The control logic is written in SystemVerilog (`logic/suil_ctrl.sv`) and goes
through the kit's stock OpenROAD flow, whose netlist of kit cells is `circuit/suil_ctrl.sp`.

A Python model (`suil/model.py`) solves the whole small-signal network to third order by the
method of nonlinear currents. It takes the admittances of every passive, the mixer and the drawn
core, the drain currents of M1, MA and M2 each swept alone in its own vgs, vds and source
voltage, the mixer's on switch, and the capacitances of every terminal against bias, from runs
that its testbench makes at each corner and mismatch sample. Every fit reports its residual and
is refused above a stated bound. It gives gain, noise figure and IIP3 at every code, and its best
code is where the two-tone search starts. The datasheet (`doc/datasheet.md`) is the user guide,
with the curves and the account of the third-order analysis for this process and band.

The DAC's 31-segment rppd string hangs between two diode-connected replicas of MA at current
densities about 240 apart, so each step is near 0.18 nUt at every temperature and a code sets
nearly the same aux current from -40 to 85 C, although the best code itself moves with
temperature. The cascode gate is vdd less the drop across a rppd fed by a stack of three diodes,
which conducts only at the higher supplies (about 4 mV at 1.08 V and -40 C, 53 mV at tt, 130 mV
at 1.32 V and 85 C), so node x sits high at 1.08 V and lower at 1.2 and 1.32 V, where M2 needs
the room at d's troughs. Node x, between M1 and M2, is a port of the drawn core: a 6 nH coil (Q
of 10) through 10 pF to vss resonates its 0.68 pF near 2.44 GHz, which keeps M2's own
third-order current small at the cold and slow corners (doc/notes/cancellation-variants.md).

## Results

Each figure names its run and says which netlist it comes from. *Extracted* is the drawn RF
core and mirror, extracted, inside the schematic top level, from `.ci/run` in a fresh clone
(`signoff run signoff/suil.toml`), which is what CI signs. In the extracted netlist every finger
of M1, MA and M2 is a device of the kit's RF model (rfmode=1), with its gate resistance and
substrate network. *Model* is the Python model on the same corner's characterisation: the core's
admittances at every code and the charges of x, d and vbc come from the extracted core, while the
DC sweeps, gate charges and drain noise of M1, MA and M2 come from one RF unit of each, alone on
the same model, scaled by its count of units. The schematic figures of earlier revisions, on the
kit's plain MOS model, were not rerun and are dropped. The sign-off tool labels every row of
this configuration "met on the schematic", because the DAC, the coils and the top level are
schematics, although the drawn leaves inside them are extracted.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Gain, EMF to rfout, 2.44 GHz, worst code (rf), extracted | 19.02 dB | 19.30 dB | 18.22 dB | 19.19 dB | 18.24 dB | at least 16 dB |
| NF, source referred to 290 K, worst code (rf), extracted | 2.35 dB | 1.92 dB | 2.76 dB | 1.91 dB | 2.73 dB | at most 5 dB, stretch 3.5 dB at tt |
| Worst S11, 2.40 to 2.48 GHz, worst code (rf), extracted | -10.2 dB | -9.6 dB | -10.3 dB | -10.6 dB | -10.5 dB | at most -8 dB |
| Supply power, code 31 (rf), extracted | 6.87 mW | 5.46 mW | 5.76 mW | 8.08 mW | 8.31 mW | at most 10 mW at tt |
| M1 current, aux off (rf), extracted | 5.12 mA | 4.57 mA | 4.77 mA | 5.46 mA | 5.58 mA | |
| Least Rollett K, 0.1 to 20 GHz, every code (stability), extracted | 5.84 | 7.75 | 6.36 | 6.26 | 5.21 | above 1 |
| Greatest abs(det S) (stability), extracted | 0.986 | 0.988 | 0.987 | 0.984 | 0.983 | below 1 |
| Gain after enable and a code step, logic acting (function), extracted | 18.95 dB | 19.21 dB | 18.03 dB | 19.20 dB | 18.21 dB | at least 16 dB |
| vaux settling after enable or the 31 to 0 step (function), extracted | 499 ns | 1459 ns | 661 ns | 422 ns | 239 ns | 2 us (own row) |
| vaux error left just before each tone window (function), extracted | 0.0001 LSB | 0.038 LSB | 0.0001 LSB | 0.0002 LSB | 0.002 LSB | 0.5 LSB (own row) |
| Least VDS over VDsat, tone on (function), extracted | 156 mV | 101 mV | 98 mV | 189 mV | 160 mV | budget 100 mV |
| Supply current with en low, 1.0 to 1.195 us after the ramp (function), extracted | 0.36 uA | 0.31 uA | 0.45 uA | 0.28 uA | 0.80 uA | 10 uA (own row) |

The table comes from the CI run of 08f9123 (`.ci/run` in a fresh clone, extracted core). The
function figures use a 2.44 GHz tone of -26 dBm, the peak of the two tones at the upper level.
The replica feed is the node short of headroom at ss_hot (98 mV); M2 keeps 160 mV at ff_hot
(95 mV before the cascode gate was lowered at the higher supplies) and M1 101 mV at ss_cold
(`doc/notes/headroom-at-the-extremes.md`, `doc/notes/cancellation-variants.md`). S11 is worst
at code 31 at 2.48 GHz, where MA's gate charge is largest since the DAC's span was widened: it
meets the specification's -8 dB but not the design's -10 dB at ss_cold (-9.6 dB) or -12 dB at tt
(-10.2 dB), listed in `signoff/pending`. The supply current with en low is read once it has
settled, with en held low for 1.2 us (`doc/notes/function-off-current.md`). Settling, the error
left at the end of each settling interval and the off current are rows of the design's own in
`signoff/suil.toml`. Under mismatch (8 fixed-seed samples at tt, extracted) the gain runs from
18.69 to 19.13 dB and the supply power from 6.29 to 7.09 mW. The noise figure at tt was 2.59 dB
on the kit's plain MOS model and rose to 3.79 dB when the same devices went onto its RF model,
before the split into units won it back (`doc/notes/rf-device-noise.md`).

| Two-tone, 2.40 and 2.48 GHz, extracted | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Model's best code | 16 | 26 | 27 | 8 | 20 |
| Best code of the search, on the smaller of the two levels' IIP3 | 15 | 27 | 29 | 7 | 19 |
| IIP3 there, -38 dBm per tone | +5.28 dBm | +3.23 dBm | +1.80 dBm | +4.68 dBm | +3.80 dBm |
| IIP3 there, -32 dBm per tone | +4.34 dBm | +1.07 dBm | +1.96 dBm | +4.78 dBm | -0.06 dBm |
| IIP3 with the aux off (code 0), the smaller of the two levels' | -3.32 dBm | -3.47 dBm | -4.11 dBm | -1.41 dBm | -3.95 dBm |
| Improvement over the aux off, on the smaller figures | 7.66 dB | 4.54 dB | 5.91 dB | 6.09 dB | 3.89 dB |
| Same on the circuit of 16ccbea, before node x was resonated | 6.32 dB | 1.54 dB | 3.34 dB | 0.66 dB | 2.59 dB |
| IM3 slopes at the best code, lower and upper product | 3.17, 3.31 | 3.25, 3.86 | 2.68, 3.01 | 2.75, 2.97 | 4.29, 5.45 |
| IM3 slopes with the aux off, lower and upper product | 2.98, 2.93 | 2.90, 2.72 | 2.97, 2.96 | 3.01, 2.93 | 3.15, 3.27 |
| Transients of the search | 12 | 12 | 12 | 12 | 12 |
| Input P1dB, one 2.44 GHz tone at the best code (levels) | -14.5 dBm | -15.6 dBm | -15.4 dBm | -13.1 dBm | -12.9 dBm |

The twotone testbench runs every code of its search at -38 and -32 dBm per tone and scores it by
the smaller IIP3, and the specification's two-tone rows take that figure (finding 36 of the
design review). Every column comes from that testbench with the command that `make twotone` and
`make corners` run, outside CI, on the circuit of commit 08f9123 (tt from a scratch copy of the
same circuit, the other corners two at a time); the P1dB row from `make levels`'s command. Node
x's resonator, the lower cascode gate at the higher supplies and the wider DAC span
(`doc/notes/cancellation-variants.md`) lifted every corner: ff_cold now meets the design's 6 dB,
and the least IIP3 on the smaller figure rose from -1.42 dBm (ss_cold) to -0.06 dBm (ff_hot). At
ff_hot the -32 dBm figure falls 3.9 dB below the -38 dBm one, so the cancellation there holds
over a narrow range of level. The agreement row keeps the -38 dBm figure at the model's code,
because the model's IIP3 is its third-order term alone, which does not change with level. IIP3
against input level from -40 to -20 dBm per tone, at tt and ss_cold, is in
`doc/notes/input-range.md` and the datasheet: at tt's best code it falls from +5.28 dBm at
-38 dBm to +0.18 dBm at -29 dBm, 5.09 dB against the design's 1 dB, because M2 leaves saturation
at d's negative peaks (63 mV over VDsat at -29 dBm).

IIP3 at the best code of the worst of the five corners (ff_hot, -0.06 dBm on the smaller figure)
lies 3.9 dB above the -4 dBm that the specification sets at the worst corner, a row that the
model judges. At fast devices, 85 C and 1.08 V, inside the operating range, the best code's
two-tone IIP3 reads lower than at ff_hot, nearer the -4 dBm, and the aux device's improvement is
smaller than at any of the five corners. The specification binds the improvement at tt only (at
least 6 dB). ss_cold, ss_hot and ff_hot fall short of the design's own budget of 6 dB, and
ss_hot's best code, 29, lies two codes from the top of the range, short of the design's budget
of three.

The block checks at the crossings of the ranges, and the aux gate's mismatch in codes, are in
`doc/notes/crossings.md`. The design choices and every failure met on the way are written up in
`doc/notes/`. In short, the kit's lv NMOS has its g3 zero crossing at gm/ID of 7.8, so M1 runs
at gm/ID near 5.5. The mixer's on switch is expansive, the same sign as the aux device, so the
input Q was raised to let M1 outweigh it (about 2.1 on the RF devices, with Lg 14.2 nH) and
the output tank was loaded to a Q near 3.3 so that both IM3 products null at one code. The
drawn cascode's drain-to-source coupling turned the residue into quadrature, so M2 was narrowed
to 520 um, and M2's own third-order current through node x's capacitance turned the cold residue
real, so node x is resonated by a coil outside the core.

| Model, same corners (`make sweep`, circuit of 08f9123) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Best code | 16 | 26 | 27 | 8 | 20 |
| IIP3 at the best code | +5.21 dBm | +0.60 dBm | +0.80 dBm | +4.63 dBm | +3.67 dBm |
| IIP3 with the aux off | -3.97 dBm | -4.07 dBm | -4.58 dBm | -2.25 dBm | -3.88 dBm |
| Gain and NF at the best code | 19.14, 2.34 dB | 19.58, 1.90 dB | 18.70, 2.71 dB | 19.21, 1.91 dB | 18.52, 2.70 dB |
| Model less two-tone at -38 dBm, aux off | -0.65 dB | -0.60 dB | -0.47 dB | -0.88 dB | -0.41 dB |
| Model less two-tone at -38 dBm, at the two-tone's best code | -1.27 dB | -4.23 dB | -1.92 dB | -0.79 dB | -0.36 dB |

The model takes each core device's drain current in its own vgs, vds and source voltage, so M2 is
driven by its gate as well as by x and d (`doc/notes/model-cascode-gate.md`), and it takes the
DC sweeps, gate charges and drain noise of one RF unit of each device, scaled by its count. Its
best code lies one code from the two-tone search's at tt, ss_cold, ff_cold and ff_hot, and two
at ss_hot. The agreement testbench in CI (08f9123) gives 1.19 dB at the model's code 16 (model
+5.21 dBm, two-tone +4.02 dBm at -38 dBm per tone), against 2.64 dB on the circuit before node x
was resonated; it meets the specification's 3 dB and is still over the design's 1 dB. Two-tone
runs with MA's fingers on the plain model tie the gap to MA, but a two-tone of one extracted
finger of MA at 2.4 GHz is quasi-static within 1.4 degrees, so the RF card's non-quasi-static
charge, gate resistance and body network do not cause it; three recorded attempts are in
`doc/notes/model-rf-devices.md`, and the gap stands in `signoff/pending`. With the aux off the
model holds the two-tone within 0.9 dB at every corner. At the slow corners the best code is the
second null near the top of the range, which the model puts a code off and reads 1.9 dB (ss_hot)
and 4.2 dB (ss_cold) low at the transistors' code. Its row at every corner (at least -4 dBm) is
met, worst at ss_cold with +0.60 dBm. The window study (`make windows`) was last run on 2d9235f
and not again on this circuit: there the worst corner's figure moved by 0.03 and 0.36 dB with
every fit window halved or doubled, and tt's by 0.03 and 0.42 dB, and at ff_hot a changed
window's fit of the cascode at code 0 was refused (residual 6.3e-5 of its span against the
bound of 4e-5). Under mismatch (8 samples at tt, CI) the model's IIP3 runs from +3.43 to
+6.84 dBm at each sample's own best code, codes 15 to 22, every one inside the range.

In CI, the control logic's testbench runs every en and code combination and a reset test with
en low and the code unknown in Icarus: no failure and no unknown output. The stock flow gives 58.1 ns
of setup slack and 40.2 ns of hold slack at the slow and fast corners with a 5% derate, timed
against a 100 ns virtual clock with 20 ns of input and output delay, and no routing or DRC
violation.

Rows that are not met yet, budgets of the design that are missed, and parts that are not built
yet are listed in `signoff/pending` with their reasons. CI prints that list at its end.

## The 0.8 V version

The 0.8 V version, suil_lna_lv, serves a radio whose RF supply comes from a 0.8 V buck
converter. A cascode cannot keep M1 and M2 both in saturation at 0.72 V, so M1 and MA draw their
current from vdd through the primary Lp of a transformer, and M2 is a common-gate stage whose
source returns to vss through the secondary Lsec. Each device then keeps nearly the whole
supply. The bias mirror, the DAC and the logic run from a second supply, vdd_d (1.08 to
1.32 V), because M1's replica sits at a VGS of 0.81 V at tt and 0.86 V at ss, above the lowest
vdd. M1, MA, the DAC, the logic and the coil model are the 1.2 V amplifier's own cells.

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

x1 is padded by Cx1 (about 1.9 pF) so that Lp is 1.6 nH and x1 stays near 40 ohm, and the pair
(Lsec 2 nH, k 0.7, a Q of 10 each) is tuned together against M2's input. A nearly real x1 took
away most of the input's real part through M1's gate-drain capacitance, so Ls is 0.55 nH in
place of 0.15 nH (`doc/notes/lv-input-match.md`). M2 carries about 4.9 mA, about twice its peak signal
current at -29 dBm per tone, with its gate from two fingers of its own RF device
(`doc/notes/mirror-lv.md`). The aux device's term reaches the output mostly through its gate
current into the gate node, which turns between the lower and upper IM3 products, so x1 is tuned
a little above the band and the tank is loaded lightly (Rq about 900 ohm) until both products
null near one code (`doc/notes/lv-cancellation.md`).

The version is a first cut on the schematic, in its own configuration `signoff/suil_lv.toml`.
Its rows repeat the specification's with the same limits, and are the design's own, since the
specification gives the version no table. The same testbenches serve both versions, told the
top cell by `--top` and the supplies by the corners (vdd_d is a corner parameter).

| Figure, schematic | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Gain, EMF to rfout, 2.44 GHz, worst code (rf) | 19.88 dB | 20.28 dB | 19.37 dB | 19.48 dB | 18.65 dB | at least 16 dB |
| NF, source referred to 290 K, worst code (rf) | 2.63 dB | 2.16 dB | 3.07 dB | 2.14 dB | 3.02 dB | at most 5 dB, stretch 3.5 dB at tt |
| Worst S11, 2.40 to 2.48 GHz, worst code (rf) | -11.5 dB | -9.8 dB | -11.9 dB | -11.9 dB | -11.4 dB | at most -8 dB |
| Supply power, vdd and vdd_d (rf) | 8.95 mW (8.46 + 0.49) | 7.65 mW | 7.64 mW | 10.44 mW | 10.44 mW | at most 10 mW at tt |
| M1 current, aux off (rf) | 4.85 mA | 4.39 mA | 4.56 mA | 5.11 mA | 5.23 mA | |
| x1, largest magnitude and angle in the band (x1) | 41.8 ohm, 14.1 deg | 40.4, 6.3 | 43.4, 8.6 | 38.7, 23.1 | 41.2, 23.5 | 50 ohm, 20 deg |
| Least Rollett K, 0.1 to 20 GHz, every code (stability) | 7.05 | 7.70 | 7.26 | 7.45 | 7.07 | above 1 |
| Gain after enable and a code step, logic acting (function) | 19.78 dB | 19.81 dB | 19.10 dB | 19.47 dB | 18.77 dB | at least 16 dB |
| vaux settling, and error left (function) | 618 ns | 1815 ns, 0.34 LSB | 827 ns | 535 ns | 277 ns | 2 us, 0.5 LSB |
| Least VDS over VDsat, tone on (function) | 299 mV | 135 mV | 119 mV | 406 mV | 402 mV | budget 150 mV at tt, 100 mV |
| Current from both supplies with en low (function) | 0.06 uA | 0.02 uA | 0.09 uA | 0.05 uA | 2.04 uA | 10 uA |

At tt the two-tone search (8 transients, both levels, centred on code 13 from the configuration)
gives +3.25 dBm at code 13 on the smaller of the -38 and -32 dBm figures (+3.60 and +3.25 dBm),
against -3.25 dBm with the aux off, 6.51 dB better, with both neighbours lower (codes 12 and 14,
+2.80 and +2.28 dBm). The aux-off slopes are 3.03 and 2.98. Under mismatch (8 samples at tt)
the gain runs from 19.79 to 19.99 dB and the supply power from 8.77 to 9.24 mW. The least
headroom is the main replica feed's at ss_hot. The version's own planted fault writes Lp as
16 nH for 1.6 nH, and the function row at tt catches it (5.31 dB in a scratch run of the
patched circuit). These figures come from `signoff run signoff/suil_lv.toml` in the CI run of
90a3fc0, on the schematic.

Against the 1.2 V amplifier the version gains about 0.9 dB of gain and loses 0.27 dB of NF at
tt (2.63 against 2.35 dB extracted), and its improvement over the aux off is smaller (6.51
against 7.66 dB). At the extreme corners (`make corners CONFIG=signoff/suil_lv.toml` on 2784293,
schematic, with M2's feed at 34 fingers) the version gained only 1.75 dB (ss_cold), 4.33 dB
(ss_hot), 3.71 dB (ff_cold) and 1.10 dB (ff_hot) over the aux off, against 4.5 to 6.1 dB for
the 1.2 V amplifier (`doc/notes/lv-cancellation.md`). Still open, and listed in
`signoff/pending`: the model (so the rows that the model judges), the drawn core, the
cancellation away from tt, the level sweep, x1's angle at the fast corners (23.5 degrees against
20), and S11's budget of -12 dB at tt and -10 dB at the worst corner (-11.5 and -9.8 dB, which
the 1.2 V amplifier misses too). The datasheet has the version's pins, supplies and power-up
order.

## Set-up and use

You need the machine's `signoff` command, which is the project's sign-off. It is installed on the
machine and is not part of this repository. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed stands in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | Installs the Python packages, draws the core, then runs the amplifier's rf, stability and function testbenches at tt side by side and prints their figures |
| `make test` | Installs the Python packages, runs the pytest tests, draws the core, then runs `signoff run` on every configuration in `signoff/`, both versions included (this is what CI runs) |

The other targets run outside CI:

| Target | What it does |
|---|---|
| `make layout` | Draws suil_rf and suil_mirror into `build/layout/` (`LAYOUT_CELLS=suil_rf` for one cell) |
| `make twotone` | The two-tone testbench at tt alone, into `build/corners/tt` |
| `make corners` | The two-tone testbench at ss_cold, ss_hot, ff_cold and ff_hot, one corner at a time |
| `make sweep` | The model at every code and corner, beside the two-tone points of `make twotone` and `make corners`, into `doc/datasheet/sweep.csv`; a two-tone log without its final figures is refused |
| `make windows` | The model again from `make sweep`'s characterisations, with every fit window halved and doubled |
| `make curves` | The rf testbench at tt, ss_hot and ff_cold, then the datasheet's plots in `doc/datasheet/` |
| `make levels` | The levels testbench at each corner's two-tone best code, one corner at a time: the single-tone input P1dB everywhere, and IM3, IIP3, gain and headroom against level at tt and ss_cold, into `doc/datasheet/levels.png` and `levels.csv`; needs `make twotone` and `make corners` first |
| `make logic` | The control logic's Icarus testbench and reset test |
| `make flow` | The stock OpenROAD flow on the control logic, with its timing and violations |
| `make ctrl-netlist` | Rewrites `circuit/suil_ctrl.sp` from the last `make flow` |
| `make crossings` | The DAC, mirror and RF core block checks at the crossings of the ranges |
| `make aux-mismatch` | MA's current at code 16 over 8 fixed-seed samples, as a shift in codes |

`CORNER=ss_cold make` runs the amplifier at another corner of `signoff/suil.limits.toml`. The
testbenches that run on the drawn core need `make layout` first. `make amplifier
CONFIG=signoff/suil_lv.toml` runs the 0.8 V version's testbenches at tt instead, and CONFIG
works the same way for `make twotone`, `make corners` and `make levels`, whose runs then go to
`build/suil_lv/`. `make crossings` and `PYTHONPATH=. python3 benches/blocks/run.py mirror_lv tt`
run the block checks, the second the 0.8 V version's mirror.

The kit must be under `$PDK_ROOT/ihp-sg13g2` and the stock OpenROAD flow under `$FLOW_HOME`, and
ngspice, KLayout, Icarus Verilog (iverilog, vvp), Yosys, OpenROAD, Python 3, patch and make must
be on the path. The Python packages are numpy, scipy, scikit-rf, matplotlib and pytest
(`requirements.txt`).

## Ports of suil_lna

| Port | Direction | Description |
|---|---|---|
| rfin | input | 50 ohm RF input, DC-blocked by Cin |
| rfout | output | after the cmim Cout, into the mixer |
| iref | input | 50 uA from the bench, into a diode-connected NMOS |
| en | input | enable, active high |
| code0 to code4 | input | aux bias code, code0 is the LSB, 0 turns MA off |
| vdd, vss | supply | 1.08 to 1.32 V |

## Files

| Folder | Contents |
|---|---|
| `circuit/` | One subcircuit a file: suil_rf, suil_mirror, suil_dac, suil_ctrl (generated by the flow), suil_coil and the top level suil_lna, and for the 0.8 V version suil_rf_lv, suil_mirror_lv, suil_xfmr and the top level suil_lna_lv |
| `logic/` | suil_ctrl in SystemVerilog and its Icarus testbench |
| `flow/` | The stock OpenROAD flow's configuration and constraints, its script and the netlist generator |
| `layout/` | The klayout.db scripts that draw suil_rf and suil_mirror with the kit's PCells |
| `benches/` | Testbenches named as the rows of the specification name them, each taking its top cell by `--top`, the 0.8 V version's x1 testbench, the mixer load, the drawn blocks' own rows and the block checks in `benches/blocks/` |
| `suil/` | Measurement code (raw-file reader, two-tone reduction, noise figure, Rollett stability, trim, block-check reductions) and the model (nonlinear-current solver, fits, characterisation, amplifier network) |
| `signoff/` | The sign-off configurations (the amplifier, the 0.8 V version with its own limits, and suil_rf and suil_mirror as drawn blocks), the locked limits copied unchanged, and the pending list |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | The datasheet and its plots and code sweep with their generators (`doc/datasheet/`, `doc/sweep.py`, `doc/curves.py`), the design review table, the design notes, and pictures of the two layouts made by their scripts (`doc/layout/`) |

## Drawn blocks

| Cell | Size | DRC, LVS | Own row | Extracted wiring |
|---|---|---|---|---|
| suil_rf | 160.3 by 28.5 um | clean | core gm at least 22.2 mS with the aux off: 22.56 mS at worst (ss_hot) | 227 fF on x, of it 83 fF from d, 129 fF on s and 69 fF on gm |
| suil_mirror | 115.9 by 153.0 um | clean | M1 current over iref, 88 to 112: 94.1 to 104.5 | 473 fF on vbm, 158 fF on vtop, 137 fF on vbase |

Both come from `signoff run signoff/suil_rf.toml` and `signoff run signoff/suil_mirror.toml`
in the CI run, and the wiring from `signoff extract` (doc/notes/extracted-core.md). Every strap
and via array that carries bias current in either cell lies within the kit's DC limit at ff_hot
(`make density`, doc/notes/current-density.md), and the main replica's source sits 1.2 mV above
vss by the geometry's sheet and via resistances. The mirror's PMOS are drawn in fingers of 48 um
at the density of the earlier 12 um ones, so its extraction holds 232 devices in place of 465 and
each transient of the amplifier runs about 28% faster (`doc/notes/mirror-replica-layout.md`). The layout fault in `tests/faults/` stops the
core's bus loop one gap short, so the last unit of each row floats, and LVS catches it. One
circuit fault writes the source coil as 1.5 nH. The gain row caught it at every corner (12.38
to 13.91 dB, CI of 08f9123), and it is now aimed at the function row at tt, whose one
transient costs less CPU time than the rf testbench at five corners (13.31 dB under the fault,
a scratch run of the patched circuit). Another writes the aux gate's coupling capacitor Cc
2.0 um wide for 20 um, so MA gets too little of the gate swing to cancel M1, and the model's own
row of IIP3 over the aux off at tt catches it (0.46 dB against 6 dB, CI of 08f9123). A third
writes the
cascode gate's bypass 11.55 um wide for 115.5 um: the model's IIP3 at the best code falls from
+5.21 to +0.19 dBm at tt and from +0.60 to -2.50 dBm at ss_cold (CI of 08f9123), still above the
-4 dBm of the IIP3 row that it is aimed at, so it stands in `signoff/pending` as a listed miss;
the model's row of IIP3 over the aux off reads 5.29 dB under it at tt, below its 6 dB, but the
fault is kept aimed at the row that it was written for. The logic fault leaves select bit 0 ungated by en, and the
logic testbench catches it.

## Testbenches and CPU time

Measured in one run of `.ci/run` on commit 90a3fc0, in a fresh clone with an empty HOME and
`CI=true`, on 8 cores with nothing else running, under `/usr/bin/time`. The whole run took
10423 s of CPU (9834 s user and 590 s sys), that is 174 CPU-minutes for both versions together,
against the 200 CPU-minutes that a later machine of 2 cores allows, and 1670 s (27 min 50 s) of
wall time. The run before it, on 2784293 with M2's feed at 34 fingers, took 159 CPU-minutes and
25 min 31 s, and the run after it, on bebd0f2 (the same circuits and testbenches, with one
averaging helper shared), took 11909 s, 198.5 CPU-minutes, and 1888 s (31 min 28 s) of wall
time, with every testbench of the amplifier about a fifth slower than on 90a3fc0 for the same
work (its twotone took 3061 s for the same 10 transients). The latest, on 2f4479e (documents
changed only), took 12659 s (11984 s user and 675 s sys), 211 CPU-minutes, and 1976 s (32 min
56 s) of wall time, with the same verdicts and figures and the amplifier's twotone at 3422 s for
the same 10 transients. The CPU time of the same work therefore moves by about a third from run
to run on these hosts, and on the slower ones the run goes over the 200 CPU-minute limit and CI's
aim of 30 minutes; this stands in `signoff/pending` as ci-cpu. Every ngspice run uses one thread. The CPU figures below are those that each command
testbench prints for its own ngspice runs, so they grow when the cores are shared.

| Work | 1.2 V amplifier, extracted core | 0.8 V version, schematic |
|---|---|---|
| rf (trim sweep, AC and .noise at all 32 codes, idle transients), 5 corners and 8 samples | 1493 s (77 to 255 s a run) | 648 s (28 to 116 s a run) |
| stability (S-parameters at all 32 codes), 5 corners | 290 s | 128 s |
| function (5.34 us transient of the whole circuit from a supply ramp), 5 corners | 1130 s | 575 s |
| x1 (x1's impedance in the band at codes 0 and 31), 5 corners | | 25 s |
| model (characterisation, then the model), 5 corners and 8 samples | 1179 s | not built |
| agreement (the model, then one two-tone transient) | 337 s | not built |
| twotone at tt (10 transients after the model; 8 for the version, centred on code 13) | 2480 s | 1049 s |
| specification check, wall time | 918 s | 345 s |
| planted faults, wall time | 275 s (4 faults, one a listed miss) | 75 s (1 fault) |

The drawn blocks' DRC, LVS, extraction, own rows and layout fault took under 40 s of wall time,
and pytest (222 tests) 22 s. The run ended in SIGNOFF OPEN for the amplifier (its only open item
is the planted cascode-bypass fault that no row catches, a listed miss in `signoff/pending`),
SIGNOFF OPEN for the 0.8 V version (the three rows that its model would judge and x1's angle at
the fast corners, all in `signoff/pending`) and SIGNOFF PASS for both drawn blocks.

Four changes kept both versions inside the CPU budget, where the amplifier alone took 188
CPU-minutes on commit 68edd79. CI runs the README's test command alone, because the main job's
testbenches at tt repeated what the sign-off runs. The rf testbench leaves .noise and the aux-off
idle run out of a mismatch sample, because only the gain and power rows read samples and code 31
always draws the most. The two-tone search steps one code at a time, so at tt it ran 10
transients in place of 12 with the same best code and figures. The source coil fault and the
version's transformer fault are aimed at the function row at tt, one transient in place of the
rf testbench at five corners. Every row, corner and fault stays as it was. Earlier revisions
are recorded in the git history: on commit 4fdda88 the amplifier alone took 27 min 18 s of wall
time, and two changes had brought it from the 47 min 40 s of commit f623167 (the mirror's PMOS
in fingers of 48 um, and the two-tone transient's trapezoidal integration at a 4 ps step,
`doc/notes/twotone-convergence.md`).
