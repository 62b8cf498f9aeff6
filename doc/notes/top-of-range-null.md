# A second null at the top of the code range

With the two-tone search centred on the model's best code, the extreme corners were run again
on the extracted core (the twotone testbench at each corner, one corner at a time, as `make
corners` runs it). At ss_cold and ss_hot the model's best code is 31, the top of the range, and
the transistors agree that IIP3 rises there, well above the best codes that the earlier search
found from its DC-trim probe:

| Corner | Earlier search's best | Model's code | Search from the model's code |
|---|---|---|---|
| ss_cold | code 8, -3.90 dBm | 31 | code 31, -1.63 dBm (code 30 -2.45 dBm), 5 transients |
| ss_hot | code 20, +2.79 dBm | 31 | code 31, +3.53 dBm (code 30 +2.79 dBm), then stopped |
| ff_cold | code 5, -0.22 dBm | 1 | code 5, -0.22 dBm, 13 transients |
| ff_hot | code 21, +1.07 dBm | 29 | code 28, +1.18 dBm (codes 25 to 30 within 0.3 dB), 13 transients |

The figures are per tone at -38 dBm. With the aux off ss_cold reads -4.67 dBm, so its
improvement rises from 0.77 dB to 3.04 dB, and ss_hot's from 7.55 dB to 8.29 dB.

## Cause

MA moves from weak into moderate inversion over the top codes, where its DC g3 passes its peak
(the DC trim's sweep peaks near code 26 at tt) and its gate charge grows. The residue turns
through a second cancellation there, which the model shows at every corner as a rise towards
code 31. The earlier search climbed from the DC null near the bottom of the range and never saw
it.

## Failures met

- At ss_hot the upper-level transient at code 31 (-32 dBm per tone) failed the testbench's
  settling check: its two windows differed by 1.41 dB in IM3, against 0.5 dB. Near -71 dBc the
  product is small, so even a small drift of the bias between the windows shows in it. The
  testbench now runs such a transient once more with 60 ns of settling, and the ss_hot search
  finishes: code 31 at +3.53 dBm, +3.55 dBm at the upper level after 60 ns
  (doc/notes/twotone-convergence.md).
- The best codes at ss_cold and ss_hot now lie at the end of the range, so the design's budget of
  3 codes from each end is missed there. Moving the string's top up by a few codes would put the
  second null inside the range, but it would also move every code at tt, and it was not tried
  here. The budget is listed in `signoff/pending`.

## On the RF devices
With M1, MA and M2 on the kit's RF model and drawn as units, the searches (CI at tt, the command
of `make corners` at the others, extracted core) end at code 13 (tt), 31 (ss_cold), 16 (ss_hot),
1 (ff_cold) and 29 (ff_hot). ss_hot's null came back into the range, but ff_cold's best now
lies at the bottom, on a curve within 0.07 dB from code 1 to 3, and ff_hot's three codes from
the top. The budget stays listed.
