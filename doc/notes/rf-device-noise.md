# Noise figure on the kit's RF devices

## What failed
With M1, MA and M2 moved onto the kit's RF model (rfmode=1), each still written as one device
(M1 48 fingers, MA 20, M2 208), the schematic's NF at tt rose from 2.59 to 3.79 dB at code 0,
S11 moved from -7.0 to -9.0 dB and the least K fell from 5.49 to 2.37. The layout had no wire
loads in these runs, so only the change between the two models counts.

## Where the 1.2 dB went
The shares of the output noise at 2.44 GHz, from .noise contributions of the same two schematic
runs (scratch decks, tt, code 0, the input network as it stood before this change):

| Source | Plain model | RF model |
|---|---|---|
| 50 ohm source | 56.0% | 42.6% |
| Lg's loss | 26.6% | 20.3% |
| Gate resistance (M1 11.7%, MA 3.4% through Cc, M2 1.4%) | 0.7% | 16.5% |
| Body network (rbulk and rwell) | none | 7.0% |
| Channel noise of the core | 5.3% | 4.6% |
| Induced gate noise | 1.1% | 0.9% |
| Rbm, the main gate's bias resistor | 6.1% | 4.7% |
| Raux, Rq, Ld and the mixer | 4.1% | 3.4% |

The RF model gives every device a fixed gate resistance of about 40 ohm (rgo) besides its
fingers' own, so one device of 48 fingers puts 41.8 ohm in series with M1's gate. Its body
network also scales with the device, not with the finger. The induced gate noise and the
non-quasi-static charge cost little.

## Fix
Each device is split into units, each one rfnmos PCell whose gate is contacted at both ends by
its gate ring. The gate resistance from the kit's model, at the operating point of tt:

| Device | One device | Units as drawn | Fingers alone |
|---|---|---|---|
| M1 | 41.8 ohm | 24 units of 2 x 1.2 um: 3.48 ohm | 48 fingers: 2.64 ohm |
| MA | 41.5 ohm | 10 units of 2 x 5 um: 5.54 ohm | 20 fingers: 3.54 ohm |
| M2 | 40.2 ohm | 13 units of 4 x 10 um: 3.66 ohm | 52 fingers: 1.35 ohm |

The last column is what the sign-off simulates, because its extraction writes every finger of
an RF device as a device of its own with rfmode=1. The units keep the kit's own reading of the
drawn core within about 1 ohm of it at M1's gate. M2's fingers went from 2.5 to 10 um, the
kit's widest, because the extraction makes every finger of an RF device a device with internal nodes of its
own. With 208 fingers a two-tone transient of the extracted core had not finished after 35
minutes, and with 52 it takes 10 to 17 minutes.

The input network was retuned on the extracted core with the model and then the rf testbench.
Lg went from 15.5 to 13.5 nH, which cuts its loss, and Cex from 5.5 to 4 um. The gain that the
lower input Q gives up is won back in the tank, with Rq from 4.2 to 5.2 um.

## Result
The rf testbench at tt on the extracted core (`signoff sim signoff/suil.toml rf --corner tt`)
gives a worst NF of 2.32 dB over the codes, against the budget of 3.0 dB and the stretch row of
3.5 dB, with a worst S11 of -12.3 dB and a gain of 18.87 dB. The stability testbench gives a
least K of 6.09.
