# Two-tone with a linear load in place of the mixer

The twotone testbench was run once outside CI at tt with the mixer load replaced by a linear
518 ohm resistor (the on switch's resistance plus its 500 ohm), to measure the mixer's share of
the third-order term. The run used a scratch copy of the project with only `benches/mixer.sp`
changed, through `signoff sim signoff/suil.toml twotone --corner tt`, on the schematic.

| Load | Aux off | Best code | IIP3 at best code | Improvement | Slope at best code |
|---|---|---|---|---|---|
| mixer (twotone in CI) | -4.34 dBm | 16 | +2.74 dBm | 7.1 dB | 2.65 |
| linear 518 ohm | -4.80 dBm | 20 | +5.05 dBm | 9.8 dB | 3.51 |

Both at -38 dBm per tone, with the search of the testbench. With a linear load the best code moves
up by four and IIP3 at the best code rises by 2.3 dB, because the aux device then cancels M1 and
the cascode alone. With the mixer, part of M1's compressive term is already spent against the
mixer's expansive one, so less aux current is needed and less is left to cancel. The mixer also
limits the best figure, because its own residue is not in phase with the aux device's.

The first sizing gave -1.45 dBm with the aux off and -1.08 dBm at code 7 with the same linear
load, which showed that the cascode, not only the mixer, had kept the aux device from working
then (doc/notes/mixer-load-is-expansive.md).
