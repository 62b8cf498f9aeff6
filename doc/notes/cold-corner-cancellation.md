# The aux device barely helps at the cold corners

## What failed
The twotone testbench (-38 dBm per tone, its own search) gave 6.9 dB of IIP3 over the aux off
at tt and 9.5 dB at ss_hot in the first cut, but only 1.45 dB at ss_cold and 2.95 dB at ff_cold,
where IM3 hardly moves over several codes near the best one. On the final extracted core it
gives 10.6 dB at tt and 7.5 dB at ss_hot, and 0.8 dB at ss_cold and 1.2 dB at ff_cold (README).
The search from the model's code later found 3.0 dB at ss_cold, at code 31 on a second null at
the top of the range (doc/notes/top-of-range-null.md).

## Cause
The cause was found with code scans that keep the phase of each IM3 product against the
fundamentals (a scratch script with the transient of the twotone testbench). With the aux off,
the residue at tt lies at about 134 degrees for the lower product and 114 degrees for the upper,
so it holds a large quadrature part. At ss_cold it lies at 165 and 174 degrees, nearly a pure
compressive term. Adding aux current moves the residue along a line at about -35 degrees at tt,
but at about -50 degrees at ss_cold. At tt that line points nearly against the residue, so the
two cancel. At ss_cold it crosses the residue at about 37 degrees, and no code can leave less
than about sin 37 = 0.6 of it.

The aux device's line is not real because of MA's gate charge. Its third-order gate current flows
into node gm, where the input network at resonance is several hundred ohms, and M1 amplifies it.
The same runs with MA's gate driven by an ideal copy of gm's signal, so that its gate current
cannot load gm, moved the aux device's line to within 7 degrees of real at both corners. M1's own
gate charge does the same on the other side, which is what puts the tt residue into quadrature.
At tt the two gate-charge terms balance as well as the two drain terms, but their ratio has a
different temperature law in weak and in strong inversion, so the balance does not hold cold.

## Attempts
Each attempt is a two-tone code scan in a scratch copy of the project, schematic, -38 dBm per
tone, at tt and ss_cold.

| Attempt | Change | tt | ss_cold |
|---|---|---|---|
| 1 | MA's gate fed through Cc from an NMOS source follower on gm (25 um, about 0.4 mA), Cex raised to 10.2 um to restore the match | best 20 or above, -3.0 dBm against -4.3 dBm with the aux off | the aux line is now real, but code 14 reaches only 2.0 dB (-1.87 dBm against -3.82 dBm) |
| 2 | M1 at 64 fingers (less current density) | 5.0 dB | 1.4 dB |
| 3 | Ls down to 0.01 nH, to rule out the source node's 2f term (linear load in place of the mixer) | residue with the aux off turned by 2 degrees | aux line still at about -50 degrees |

The follower removes the aux device's quadrature term at every corner, but then nothing is left
to cancel M1's own quadrature term at tt, where the specification binds the improvement. The
design therefore keeps MA's gate on gm through Cc. The corners' figures on the final design
are in the README. The improvement budget of 6 dB at the cold corners is listed as unmet in
`signoff/pending` with the best figures. A fix needs either a second, separately trimmed term
in quadrature or a bias that holds M1's and MA's gate-charge ratio over temperature. Neither was
tried here.

## On the RF devices
On the RF-unit core the improvement over the aux off reads 1.52 dB at ss_cold, 0.58 dB at
ff_cold, 3.61 dB at ss_hot and 8.40 dB at ff_hot (twotone testbench with the command of
`make corners`, extracted core), and 7.17 dB at tt in CI. The cold corners stay short; the
phase-resolved scans above were not repeated on this core, so the cause is carried over from
the plain-model core, not measured again.

## Later
The model's breakdown on the RF core put the cold residue's turn on M2's own third-order current
rather than on MA's gate charge alone; resonating node x, with the other attempts, is in
doc/notes/cancellation-variants.md.
