# The aux g3 was flat over the code range

## What failed
With MA and its DAC replica both 64 um, the trim sweep showed the aux g3 rising from code
1 to code 16 and then falling, so half of the codes did nothing and the summed g3 crossed
zero at code 0.7.

## Cause
The replica ran at 0.16 uA/um, so the 31 codes spanned 0.16 to 3.3 uA/um in MA. Over that
range g3 per unit width is nearly constant, because the drop of g3/ID toward moderate
inversion cancels the rise of the current.

## Fix
The replica is 400 um (80 fingers of 5 um) at the 10 uA string current, and MA is 100 um
(20 fingers of 5 um). MA now runs from about 3 uA to 50 uA, deep in weak inversion, and the
summed g3 rises over every code (trim sweep at tt, -0.035 A/V^3 at code 0 to +0.085 A/V^3
at code 29).

The DAC was later reworked so that its step follows nUt (doc/notes/dac-range-temperature.md).
