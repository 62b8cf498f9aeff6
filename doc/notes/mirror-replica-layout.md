# Main replica drawn as an M1 unit

## Design
The main replica is one rfnmos unit with exactly the parameters of each of M1's 24 units
(w=2.4u l=0.13u ng=2, rfmode=1 in the schematic), so it has M1's finger width, gate ring, guard
ring and RF model, and the ratio stays 24. A dummy unit of the same PCell sits on each side
with every terminal at vss, and circuit/suil_mirror.sp lists both dummies, so LVS drops them
as shorted dummies. The three units share their guard rings at a pitch of 3.10 um. They are
placed in their own band at the south edge, 1 um west of the vss bus column, and a Metal1
strip ties their guard rings to the substrate ring.

The source strips of the PCell each carry a Via1 pair, and a Via2 is stacked on every one of
these four Via1. A Metal3 strap 1.24 um wide takes the source east over the east dummy and
turns down the west side of the vss column to the vss pin, so no other branch shares it. The
drain strip joins the gate ring through a Via1 pair and leaves on a 0.4 um Metal2 route above
the upper source strip, over the east dummy, to the vbm column, where it lands on a Via2 pair.

Mbase is drawn as two halves of 40 fingers with Mtop between them and a dummy at each end of
the group, so the two ends of the DAC string share a centroid. The schematic keeps Mbase as
one device of 80 fingers, which LVS matches against the two halves in parallel.

The cell is now 119.9 by 148.3 um, 3.9 um taller than before because of the replica's band.

## Replica drop and current density
The drop from the replica's source to the vss pin is estimated from the drawn geometry and
the sheet and via resistances of the SG13G2 Process Specification (sections 2.13 and 2.14), at
the replica's 0.239 mA at ff_hot.

| Part of the path | Typical drop |
|---|---|
| PCell Via1 pairs on the two source strips (4 cuts) | 0.54 mV |
| Via2 stacked on them (4 cuts) | 0.54 mV |
| Metal3 strap to the pin | 0.12 mV |
| Metal1 of the source strips | under 0.01 mV |
| Total | 1.20 mV (2.54 mV at the maximum sheet and via resistance) |

The old route put the two plain replicas 11 to 17 mV above vss. Half of the new drop is in
the PCell's own Via1 pairs, which every M1 unit has as well. At M1's gm/ID near 5.5, 1.2 mV
raises M1's current by about 0.7%. The sign-off extraction holds capacitance only, so the
m1_ratio row does not include this drop.

Every strap, track and via array that carries bias current is checked against the kit's DC
limits (1 mA/um on Metal1, 2 mA/um on Metal2 and Metal3, 0.4 mA a via cut) each time the
script runs, and the script exits with an error if any of them is exceeded. The branch
currents come from an operating point of the mirror at ff_hot, loaded as in the ratio
testbench:

    PYTHONPATH=. python3 benches/blocks/run.py currents ff_hot

`make density` writes the table into doc/notes/current-density.md beside the RF core's.

The item closest to its limit is the PCell's own drain strip (0.2 um of Metal2), at 60%.

## Results

| Check | Result |
|---|---|
| DRC (`signoff run signoff/suil_mirror.toml`) | no violation |
| LVS | 23 devices and 9 ports match |
| m1_ratio, five corners | 95.3 (ss_cold) to 105.0 (ff_hot), against 88 to 112 (12 um PMOS fingers; see the last section) |
| Density items | 174 within their limits |

The benches/mirror_ratio.sp testbench now draws M1 as 24 units of the same RF device. The
ratios at ss_cold and ff_hot equal those of the earlier plain replica and plain M1 to five
digits, because the kit's RF model differs from the plain one in its charge, gate and body
resistance terms, not in its DC current.

Note that signoff gives rfmode=1 to every extracted transistor whose gate net drives an RF
device in the schematic. The dummies' gates are at vss, so every shorted dummy in the cell
gets it too, which is harmless because all its terminals are at vss.

## Failure met
### What failed
Once the cell grew, DRC found 12 Cnt.b errors at the four corners of the substrate ring.

### Cause
The ptap1 PCell centres its contact array, so the gap from each end of a ring side to its
first contact depends on the side's length. At 146.2 um the end contacts of the sides came
0.17 um from those of the top and bottom strips, under the rule's 0.18 um.

### Fix
The script lengthens the ring in 50 nm steps until the two end gaps add up to at least
0.18 um.

## PMOS fingers of 48 um
### What failed
CI took 47 min 40 s against its aim of 25 minutes, and the two-tone transients were most of it.
The extraction writes every finger as a device, and the PMOS diode, feed, base and top came out
in 12 um fingers, 315 devices with their dummies out of the cell's 465. They carry only DC, yet
a two-tone transient with the mirror as a schematic ran in 348 s against 541 s for the extracted
one (doc/notes/twotone-convergence.md).

### Fix
Every PMOS of the array is now a finger of 48/1 um, four times the width at the same current
per micron, so VDsat and the feed's headroom are unchanged: the diode has 5 fingers, the feed 58,
the base 1 and the top 12. The counts keep the old ratios to the diode except two: the feed's 58
is even, so the feed stays point-symmetric in the common-centroid array (232 uA in place of the
229 of 229 fingers, near the 231 uA that the feed was sized for), and the top's 12 give 48 uA in
place of 46, which moves vtop by about 1 mV. The array is drawn in two rows, and the cell is now
111.9 by 153.0 um. The extraction holds 232 devices.

From the operating point of benches/blocks/mirror_currents.sp, M1 carries 5.008 mA at tt and
5.224 mA at ff_hot, against 5.044 and 5.252 mA with the 12 um fingers: the wider fingers' edges
give the feed 0.9% more than its finger ratio to the diode, against 2.3% before. The cell
passes `signoff run signoff/suil_mirror.toml` (DRC, LVS, extraction), and m1_ratio reads 94.1
(ss_cold) to 104.5 (ff_hot) against 88 to 112. The density check lists 105 items within their
limits, the closest still the PCell's own drain strip at 60%.
