# The DAC range did not follow the aux device over temperature

## What failed
The first cut's string carried a fixed 10 uA from the mirror, so each code stepped a nearly
fixed 3.3 to 3.6 mV. The twotone testbench (schematic, its own search) put the best code at 1
at ss_cold, 3 at ff_cold, 20 at tt, 24 at ss_hot and 31 or beyond at ff_hot, so the range ran
out at both ends.

## Cause
MA's current follows exp(V/nUt), and nUt runs from about 26 mV at -40 C to 42 mV at 85 C. A
fixed step therefore gives more aux current per code when cold, while the cold corners need
less aux current than tt (MA's g3 per current is larger there) and the hot corners need more.
The two effects add, so the best code moved by about 30 codes over temperature.

## Fix
The string no longer carries a mirrored current into a single replica. It hangs between two
diode-connected aux replicas, Mbase (400 um at 4 uA) and Mtop (40 um at 46 uA), which sit at
current densities about 80 apart. In weak inversion their VGS difference is nUt times the log of
that ratio, so each of the 31 steps is near 0.14 to 0.16 nUt at every temperature, and a given
code sets nearly the same aux current from -40 to 85 C. The string's 31 segments are 3.15 kohm
each, so it draws under 2 uA from the replicas.

| Corner | Span, vtop - vbase | Step | Step in nUt |
|---|---|---|---|
| tt | 154.4 mV | 4.98 mV | 0.144 |
| ss_cold | 121.3 mV | 3.91 mV | 0.150 |
| ff_hot | 176.5 mV | 5.69 mV | 0.137 |

The spans come from `signoff sim signoff/suil_mirror.toml mirror_ratio --schematic` at each
corner. A first version had Mtop fed with 60 uA, which gave a span of 130.6 mV at ss_cold and a
step of 4.21 mV, above the 4 mV that the design review allows at -40 C; the top feed was cut to
46 fingers.

Later the span was widened with Mtop at 4 fingers (density ratio near 240), which put the slow
corners' second null inside the range and the step at -40 C at 4.77 mV
(doc/notes/cancellation-variants.md).
