# The drawn core cut the IIP3 improvement

## What failed
With suil_rf drawn as planned (M2 640 um) and extracted, a two-tone code scan at tt gave
-1.22 dBm at the best code against -4.87 dBm with the aux off, 3.6 dB of improvement, where the
schematic with its wire loads gave 7.2 dB. Gain and match held, after Ct was cut from 23.1 um
to 21.9 um for the extra drain capacitance.

## Cause
Extraction added 116 fF on x, 107 fF on d and 30 fF on s. Of these, 73 fF lies from d to x,
from the kit PCell's alternating drain and source Metal1 columns in M2, and it grows with M2's
width. The same capacitors added one at a time to the schematic core showed that the d to x
coupling does the harm (6.2 dB), while 116 fF from x to ground (7.7 dB) and 30 fF on s (8.7 dB)
do not. Like a wider M2 on the schematic (doc/notes/headroom-at-the-extremes.md), it turns the
third-order residue with the aux off towards quadrature. Moving Ct by 0.6 um either way or Cex
by 0.5 um turned the residue by 3 degrees at most.

## Fix
M2 went to 520 um in 208 fingers, and Ct to 23.3 um. The extracted core then gave +6.21 dBm at
code 16 against -3.79 dBm with the aux off in a code scan at tt, 10 dB of improvement, and the
twotone testbench found code 17 best at +6.83 dBm. The schematic of the same core, with no
wire loads left for the drawn leaves, gives only 5.6 dB (twotone at tt, `--schematic`), so
the design is now centred on its extracted netlist. The narrower cascode costs M1 about 14 mV
of headroom at ss_cold.

The scans used the transient and reduction of the twotone testbench in a scratch script, at
-38 dBm per tone, with the extracted netlist that `signoff sim` writes.

# The core redrawn on RF units

## What changed
M1, MA and M2 are now units of the kit's rfnmos PCell (24, 10 and 13 units), abutted on their
shared guard rings in two rows, every other unit mirrored, so that each gap between two units
holds one Metal2 bus of a single net. The input row holds M1 and MA, with buses down to the s
plate and up to the x strap, both on Metal3. The cascode row holds M2 above the x strap, with
buses down to x and up to the d strap. The gates are contacted on their gate rings through
stacked vias to Metal4 lines. The guard rings form a continuous tap row under and over every
unit and join the substrate ring at the ends of both rows. M2's strips stay on Metal1 with
Via1 only at their outer ends, because the PCell's Metal2 over every strip put 158 fF from d to
x, against 83 fF without it.

## Capacitance added
From `signoff extract signoff/suil_rf.toml` on this revision's layout, against the same
extraction of the previous script (the plain nmos core), in fF:

| Net | Plain core | RF units | Largest parts now |
|---|---|---|---|
| x | 99 | 227 | d 83, vbc 53, s 49, vss 28, gm 9 |
| s | 30 | 129 | x 49, vss 33, gm 24, ga 23 |
| gm | 9.5 | 69 | vss 36, s 24, x 9 |
| d | 88 | 117 | x 83, vss 23, vbc 11 |

Most of it is the PCells' own gate and guard rings around every unit. The coupling from gm to
x, which M1's gain multiplies, grew from 1.8 to 9.3 fF. Cex went from 5.5 to 4 um and Lg from
15.5 to 13.5 nH to match the larger input capacitance (doc/notes/rf-device-noise.md).
