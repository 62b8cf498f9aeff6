# Model: each device in its own terminal voltages

The model's first cut fitted M2's drain current against the node voltages of x and d with vbc
held still, and M1 and MA against their gate and node x with the source held. At 2.44 GHz vbc
moves by about 9% of x's swing, through M2's gate-drain capacitance into Cbc, and M2's own
terms are several times the residue that is left near the null. The model read -4.43 dBm at
ss_cold where the transistors give -1.63 dBm, and it picked code 14 at tt where they pick 17.

## Fix
Each core device is now swept alone on a stack of sources (source to ground, gate and drain to
the source, body at vss), and its drain current is fitted in its own vgs, vds and source
voltage. The network drives M1 from (gm, s), (x, s) and s, MA from (ga, s), (x, s) and s, and
M2 from (vbc, x), (d, x) and x, so every terminal that is not grounded controls its device. M1's
pure drain terms, which the first cut left out, are part of the fit. Each fit reports its
residual over the span of the fitted value and is refused above the bound written beside it in
`suil/model.py`. The model testbench prints the worst residual of each kind of fit.

The charge of every core terminal is also taken against vbc, beside x and d.

## A step in the aux device's sweep
The aux device's sweep held a step of about 0.1% near 0.51 V at ss_cold, at every drain voltage,
where the local g3 jumped from about 120 to 50 and 204 mA/V^3. A fine sweep of MA alone (0.5 mV
steps) at ngspice's default reltol of 1e-3 and at 1e-6 showed a smooth current in both, while
the model's own two-dimensional sweep with 2 mV steps kept the step at 1e-3 and lost it at 1e-6.
The step is therefore the solver's tolerance, not the kit's model: each point of a DC sweep
starts from the last one, and at reltol 1e-3 Newton stops on an iterate up to 0.1% off. A
seventh-degree fit left a residual of 8e-5 of the span over that sweep and 2e-7 over the tight
one, and g3 at codes 28 to 31 moved by up to 13%.

Every model deck now runs at reltol 1e-6 and vntol 1e-9. Two traps were met on the way:
- With abstol at 1e-15 as well, the cascode's sweep fell back to gmin stepping at most points
  and took 392 s for twelve slices in place of under a second. abstol is left at its default.
- ngspice keeps every plot of a run in memory. The capacitance deck's hundreds of AC runs of the
  drawn core took 7 GB in each of five corners run at once, and the machine killed them. Each
  plot is now dropped once it is written.

## Checks
The fits were rerun with every window halved and doubled, on the characterisations that the
model testbench wrote at the five corners (`make sweep`, then `make windows`). The table gives the best code and its
IIP3 (model, characterisation of the extracted core).

| Corner | Halved | As set | Doubled |
|---|---|---|---|
| tt | 17, +6.78 dBm | 17, +6.83 dBm | 17, +6.84 dBm |
| ss_cold | 31, -2.25 dBm | 31, -2.20 dBm | 31, -1.82 dBm |
| ss_hot | 19, +1.72 dBm | 31, +1.69 dBm | 31, +2.01 dBm |
| ff_cold | 4, -0.21 dBm | 4, -0.24 dBm | 4, -0.13 dBm |
| ff_hot | 28, +1.33 dBm | 28, +1.50 dBm | 28, +2.00 dBm |

The worst corner, ss_cold, moves by 0.05 dB with the windows halved and by 0.38 dB with them
doubled. At ss_hot IIP3 is flat within 0.4 dB from code 19 to 31, so the best code moves while
the figure does not.

The x, d and vbc charges are taken with the core at code 0 for every code. The same runs at the
code itself changed the model's IIP3 by at most 0.011 dB at the best codes of tt (17), ss_cold
(31), ss_hot (31) and ff_hot (28), so they stay at code 0.

At code 0 MA's gate sits at vss and its current is leakage, whose residual over a span of a
few picoamperes exceeds any useful bound, so the model leaves MA out there.

## The planted bypass fault
The planted fault that writes Cbc at a tenth of its 20 pF was chosen on the first cut of the
model, which read -12.4 dBm at tt with it. With M2 driven by its own gate the model reads
+2.77 dBm at tt (against +6.83 dBm without the fault) and -2.82 dBm at ss_cold, above the -4 dBm
row at every corner, and the stability testbench still gives a least K of 2.46 at tt. No row
catches it, so it stays planted and is listed in `signoff/pending` as a miss. A second planted
fault writes Cc, the aux gate's coupling capacitor, at a tenth of its 1 pF: MA then gets too
little of the gate swing to cancel M1, and the model reads -4.61 dBm at ss_cold and -4.77 dBm at
ss_hot, which the model's iip3 row catches.

## The gap at ss_hot
At ss_hot the model reads +1.69 dBm at code 31 where the two-tone gives +3.53 dBm (+3.59 dBm
with 100 ns of settling), and it reads 1.2 to 1.9 dB low from code 20 up; at the other four
corners it holds within 0.6 dB. The two-tone at code 31 reads +3.53 dBm at -38 dBm per tone and
+3.55 dBm at -32 dBm, so the transistors' figure is a third-order one and the gap is the
model's. Three attempts, each run on the characterisation of the extracted core at ss_hot:

1. The x, d and vbc charges taken at the code in place of code 0: 0.011 dB or less.
2. Every fit window halved and doubled: +1.69 dBm moved to +2.01 dBm at most (table above).
3. The source node's own charge sweep, which the model lacks: s swept alone at every code with
   both gates carried along (so the body terms of the gate charges and the junctions at s move
   while vgs holds), entered in the network as charges controlled by s. The model's IIP3 moved
   by 0.01 dB or less at ss_hot (code 31 +1.69 dBm, code 19 +1.67 dBm) and at tt (code 17
   +6.83 dBm); the fits of those charges left residuals below 3e-5 of their span. The 32 extra
   copies of the drawn core in the capacitance deck took that deck from 26 s to 1500 s, and
   since the charges changed nothing they were not kept (scratch run outside CI, model testbench
   at tt and ss_hot).

Turning off groups of terms in the model at ss_hot's code 31 shows where the figure is set: the
switch's current (+1.69 to -0.54 dBm without it), MA's gate charge (-1.13 dBm without it), M1
(-5.66 dBm), MA (-4.42 dBm) and M2 (-1.09 dBm) each move it by 2 to 7 dB, so a gap of 1.9 dB
needs an error of only a few percent in any one of them. The charges are each fitted against one
voltage, so their cross terms (a gate charge against both vgs and vds) are not in the model; a
fit of each device's charges in its own three voltages, as its current is fitted, is the next
step and was not tried here. The gap stays listed in `signoff/pending`.
