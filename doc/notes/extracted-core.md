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
