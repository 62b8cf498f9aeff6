SUIL design review
==================

The plan was reviewed before design work by reviewers who had no part in it and who were given
only the requirements and the plan. Each finding below was worked as a concrete failing case and
the plan was fixed before the first circuit (findings 1 to 9). The revised plan was reviewed again
in the same way after the first cut (findings 10 to 15), and the first cut's twotone runs at the
extreme corners added finding 16. The bias changes that the corner work made were reviewed once
more by a reviewer who was given only the requirements and a description of the changes, by
reading and hand calculation (findings 17 to 20). The built amplifier, with every row on its
testbench, was reviewed by three more reviewers, each looking for one kind of fault in the model,
the drawn core or the testbenches (findings 21 to 30). Findings 23, 25, 26 and 27 are built
with the core's redrawing on the kit's RF devices. A review of the model and testbenches ran the
two-tone deck at higher levels (finding 36). The plan of the 0.8 V version was reviewed by hand
calculation (findings 31 to 35), and again after the cancellation work, together with the bias of
the 1.2 V amplifier (findings 37 to 42).

The last column says what covers each case and what was measured. Figures of the 0.8 V
version come from ``signoff sim signoff/suil_lv.toml BENCH`` on its schematic (the version is not
drawn yet) or from the CI run named in the README. Figures marked *rf*,
*twotone*, *function* and *stability* come from ``signoff sim signoff/suil.toml BENCH`` at the
named corner. The words *extracted* and *schematic* say which netlist of the drawn leaves
(suil_rf and suil_mirror) was simulated. Figures marked *block check* come from
``benches/blocks/``, run by ``make crossings`` or ``make aux-mismatch`` outside the sign-off tool,
on the schematic. *make corners* is the twotone search at the four extreme corners.

.. list-table::
   :header-rows: 1
   :widths: 4 28 9 28 31

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - A 12 mV DAC step multiplies a weak-inversion g3 by 1.43 (1.58 at -40 C), which caps the
       improvement over aux off near 7.5 dB before any residue.
     - serious
     - Step of at most 4 mV at -40 C on a base from a diode-connected replica of MA, and the
       best code at least 3 codes from each end.
     - DAC block check at the crossings: 3.91 mV at ss and -40 C (0.150 nUt) and 5.67 mV at
       ff, 85 C and 1.08 V, monotonic. The string now hangs between two aux replicas, so the step
       follows nUt (doc/notes/dac-range-temperature.md). The best codes of make corners are in the
       README. The aux gate's mismatch is 0.55 codes (1 sigma, 8 seeds, make aux-mismatch).
       Since 08f9123 the span is wider (Mtop at 4 fingers) so that the slow corners' best codes
       sit inside the range, and the step at ss, -40 C and 1.08 V is 4.77 mV (schematic op of the
       mirror and string), over the 4 mV; listed in signoff/pending as dac-step.
   * - 2
     - Ls scales the third-order residue but does not set its phase, so an imaginary residue of
       about 0.1 of M1's g3 caps the improvement near 10 dB.
     - serious
     - Ls low, the improvement budgeted as M1's g3 over the residue, and the bias-network knob
       dropped. The first cut went further: Ls is 0.15 nH, below the planned 0.45 to 0.7 nH,
       because the input Q was raised to about 2.4 (finding 3).
     - twotone: the residue left at the best code is mostly imaginary in the lower product. The
       model's A3 against Ls and Ctot is not built yet.
   * - 3
     - The mixer's on switch caps IIP3, and neither the trim nor the model saw it.
     - serious
     - Gain of 18 to 19.5 dB at tt, the load swept as a third path in the model and the trim.
       The first cut found the on switch expansive, the same sign as the aux device, so M1 must
       outweigh it: the input Q was raised to about 2.4, the cascode widened and the tank loaded to
       a Q near 3 (doc/notes/mixer-load-is-expansive.md, three recorded attempts).
     - twotone at tt, and a diagnostic two-tone with a linear 518 ohm load in place of the mixer
       (doc/notes/linear-load-diagnostic.md).
   * - 4
     - IM3 at the best code lies near the Newton tolerance on the 1.2 V drain node, so
       iip3_gain or agreement could pass or fail on a numerical spur.
     - serious
     - Two levels 6 dB apart with a slope of 3 within 0.3, settings from a convergence run, a
       settled window with two consecutive windows agreeing, and an all-passive deck showing IM3
       below -110 dBc.
     - tests/test_passive_floor.py (-213.5 dBc with the testbench's trapezoidal integration at
       reltol 1e-5 and a fixed 4 ps step, which reads within 0.02 dB of gear at 2 ps on the
       extracted amplifier; doc/notes/twotone-convergence.md). twotone fails when its two windows
       differ by more than 0.5 dB in IM3, and prints the slope.
   * - 5
     - A PMOS-fed cascode gate at ss, -40 C and 1.08 V puts node x near 0.06 V and M1 in triode.
     - serious
     - vbc is vdd less a small mirrored drop through rppd, no PMOS in its path, M2 at an overdrive
       of at most 0.15 V.
     - vbc is vdd less the drop of a 614 ohm rppd fed by a diode stack that conducts only near
       1.32 V. function, extracted: M1's headroom at ss_cold with the tone on is short of the 100 mV
       budget and listed in signoff/pending after three recorded attempts
       (doc/notes/headroom-at-the-extremes.md). M2 keeps 105 mV at ff, 85 C and 1.08 V.
   * - 6
     - Eight two-tone transients of 95 to 190 s each put 12 to 25 minutes on CI's critical path.
     - moderate
     - Six transients in CI, at most three ngspice processes at once, wider searches as a make
       target.
     - twotone runs the model at its corner, then in one round the model's best code with its
       neighbours, the aux off at both levels and the model's code at the upper level, then steps
       outward up to two codes a round, each at both levels, until both neighbours of the best
       code read lower, with 10 transients as its limit and up to six ngspice processes at once.
       In the CI run of 2d9235f it ran two rounds and the best code's upper level, 11 transients
       in 803 s, the longest path of the 22 min 44 s run (README).
   * - 7
     - At ss, -40 C and 1.08 V a 5/0.13 um transmission gate near 0.55 V conducts about 35 uS, so
       the tree cannot settle within 1 us behind a large bypass.
     - moderate
     - Gates sized at ss_cold, settling budget of 2 us for enable and for the largest code step.
     - DAC block check: 198 ns at ss and -40 C for the full-scale step. function, extracted:
       413 ns at tt for vaux after enable or the 31 to 0 step, and every corner in the README.
   * - 8
     - A 2% main-mirror sigma needs a replica of 0.5 to 1.9 mA, over the bias budget.
     - moderate
     - A replica of at least 100 uA from repeated instances, a budgeted sigma of about 5%.
     - Mirror block check, 8 seeds at tt: M1 sigma 4.8% (first cut). rf under mismatch prints
       M1's current, read from the source coil, in each sample (gain_mismatch and power_mismatch
       rows).
   * - 9
     - .noise holds the 50 ohm source at the corner's temperature, so NF reads 0.5 dB low at 85 C.
     - moderate
     - The noise figure refers the source noise to 290 K.
     - tests/test_noise.py: a matched 3.01 dB pad reads 3.01, 3.49 and 2.56 dB at 16.85, 85 and
       -40 C.
   * - 10
     - The rows that bind on the extracted core can all pass on schematics, because the limits are
       held in a configuration of kind models and no row is tied to an extracted netlist.
     - serious
     - suil_rf and suil_mirror are drawn, each with a configuration of kind analog (DRC, LVS,
       extraction and a row of its own), and both have layout keys in signoff/suil.toml, so every
       locked row simulates their extracted netlists and a missing layout fails the run.
     - signoff run on signoff/suil.toml, signoff/suil_rf.toml and signoff/suil_mirror.toml in
       CI.
   * - 11
     - rf took its figures at the DC-trim code (5 at tt) while the two-tone best was code 20, so
       S11 at the code in use went unmeasured.
     - moderate
     - rf runs AC and .noise at all 32 codes and reports the worst gain, NF and S11 over them, with
       the trimmed code's figures beside them.
     - rf, extracted, tt: worst S11 -13.8 dB, worst gain 18.74 dB and worst NF 2.55 dB over the
       32 codes.
   * - 12
     - A fixed DAC step with MA's exp(V/nUt) puts the best code near 29 at 85 C and near 10 at
       -40 C, so the range runs out.
     - serious
     - The string hangs between two diode-connected aux replicas at densities about 80 apart, so
       each step is near 0.15 nUt at every temperature.
     - make corners (extracted), recorded in the README. DAC block check: step 3.91 to 5.67 mV
       over the crossings.
   * - 13
     - The model has no nonlinear gate charge, though MA's gate current carried to the drain is
       two to four times its drain term.
     - serious
     - The model will enter the gate charges of M1 and MA as jw-weighted sources.
     - The model fits the capacitance of every terminal against each gate's voltage on M1 and MA,
       and against x, d and vbc on the drawn core, and enters each as a jw-weighted charge. At tt
       and code 17 MA's gate charge moves IM3 by about half as much as MA's drain current
       (datasheet). agreement, tt: 0.004 dB at the model's code 17 (CI). Checked away from the
       null too: code 0 within 0.35 dB of the two-tone at every corner (README).
   * - 14
     - A two-tone that trusts the model's code to one step can miss the best code by two or
       three codes.
     - serious
     - twotone steps outward from its predicted code until both neighbours of the best code read
       lower, with a transient count as its limit.
     - twotone starts at the model's best code, steps up to two codes a round and prints its
       search and whether both neighbours were run. With the corrected model (finding 21) the
       search's best code is the model's at tt (17, one round of six transients in CI), ss_cold,
       ss_hot and ff_hot, and one code above it at ff_cold (5 from 4, two rounds), make corners.
   * - 15
     - M1 and M2 cannot share one diffusion, and a strap over M1's gate fingers couples x to gm
       with a Miller factor near 1.5.
     - moderate
     - M2 is its own array beside and above M1, and x is one Metal1 strap beyond the ends of M1's
       gate fingers.
     - Extraction of suil_rf: 1.8 fF from x to gm. M2's drain-to-source wiring added 73 fF from
       d to x at 640 um, which cut the IIP3 improvement at tt to 3.6 dB (code scan, extracted), so
       M2 went to 520 um, which gives 10 dB (code scan, extracted).
   * - 16
     - At the cold corners the aux device barely helps: 1.45 dB at ss_cold and 2.95 dB at ff_cold
       in the first cut.
     - serious
     - Node x is resonated by a 6 nH coil through 10 pF (a port of the drawn core), which keeps
       M2's own third-order current from turning the cold residue real; the cascode gate sits
       lower at the higher supplies and the DAC's span is wider. Three recorded attempts on the RF
       core, each run on the model at five corners and the chosen ones by two-tone
       (doc/notes/cancellation-variants.md). Still open at ss_cold, ss_hot and ff_hot.
     - make corners on 08f9123, extracted: 7.66 dB at tt, 4.54 dB at ss_cold, 5.91 dB at ss_hot,
       6.09 dB at ff_cold and 3.89 dB at ff_hot over the aux off, on the smaller of the -38 and
       -32 dBm figures (1.54, 3.34, 0.66 and 2.59 dB at the extreme corners before). Listed in
       signoff/pending as cold-cancellation.
   * - 17
     - M2's least VDS is at ff, 85 C and 1.08 V, outside the five corners, where the diode-stack
       drop is smallest while M2's VGS is lowest.
     - moderate
     - None needed after the run below.
     - function at ff_hot with vdd at 1.08 V, extracted: M2 keeps 105 mV with the tone on,
       because the gain and the drain swing are lower at the low supply. Run on the circuit
       before 08f9123 and not again since Rdrop grew, which lowers vbc there further.
   * - 18
     - The main replica sits at its own VGS while M1's drain sits at x, so M1's current could be
       15 to 22% low at ss and 85 C.
     - moderate
     - None: the feed is sized 11% over the ratio for this error.
     - rf, extracted: M1 carries 5.17 mA at tt, and the mirror_ratio row of suil_mirror holds
       M1's ratio to the reference within 88 to 112 at every corner (95 to 105).
   * - 19
     - With a slope factor above 1.3 and Mtop in moderate inversion, the step at -40 C could
       exceed 4 mV.
     - minor
     - Ptop was cut from 60 to 46 fingers, which lowered the span.
     - mirror_ratio at ss_cold, schematic: 121.3 mV over 31 steps, 3.91 mV. With Mtop at 4
       fingers since 08f9123, 4.77 mV (schematic op), listed as dac-step.
   * - 20
     - The 3588 um2 of PMOS gate on pbias could take about 1 us to slew from the 20 uA sink at
       enable, leaving little of the 2 us settling budget.
     - minor
     - None needed after the runs below.
     - function, extracted: vaux settles within 413 ns at tt, and within the figures of the
       README at the other corners. The mirror block check's settling is in
       doc/notes/crossings.md.
   * - 21
     - The model fits M2 against node voltages with vbc held still, though vbc moves by about 9% of
       x's swing at 2.44 GHz, so M2's terms, several times the residue, are wrong. The model read
       -4.43 dBm at ss_cold against -1.63 dBm from the two-tone.
     - serious
     - Each core device is swept alone in its own vgs, vds and source voltage, with its body at
       vss, and driven in the network by every terminal that is not grounded
       (doc/notes/model-cascode-gate.md).
     - tests/test_model.py builds an Amplifier from a synthetic characterisation and checks every
       device's controls against its terminals in the core's schematic, and M1 alone against its
       closed form. The model's best code equals the two-tone's at every corner but ff_cold,
       where it is one code off on a curve flat within 0.05 dB (make corners). The model's iip3
       row is met at every corner in CI. At ss_hot the model reads 1.9 dB low at code 31; three
       recorded attempts (charges at the code, fit windows, a charge sweep of the source node)
       moved it by 0.32 dB at most, and it is listed in signoff/pending.
   * - 22
     - No fit is checked. A 0.1% step in the aux device's sweep near 0.51 V at ss_cold moved the
       model's figure there by 1.8 dB when the gate window was halved.
     - serious
     - The step came from ngspice's default reltol of 1e-3, so every model deck runs at 1e-6.
       Each fit reports its residual and is refused above a bound written beside it.
     - The model testbench prints each kind of fit's worst residual. tests/test_model.py refuses
       a 0.1% step in a known exponential. make windows: the worst corner's figure moves by
       0.05 dB with every window halved and 0.38 dB with them doubled.
   * - 23
     - M1, MA and M2 run on the kit's plain MOS model, without gate resistance, non-quasi-static
       charge or substrate network.
     - serious
     - M1, MA and M2 are 24, 10 and 13 units of the kit's rfnmos PCell, rfmode=1 in the
       schematic. The extraction writes every finger as a device with rfmode=1. Splitting each
       device into units took M1's gate resistance on the kit's model from 41.8 to 3.5 ohm, and
       Lg came down from 15.5 to 13.5 nH (doc/notes/rf-device-noise.md).
     - rf at tt, extracted: NF 2.32 dB, S11 -12.3 dB, gain 18.87 dB; stability at tt: K 6.09
       (CI run of d60751e; 2.33 dB, -12.2 dB, 18.85 dB and 6.10 in that of 2d9235f, with the
       mirror's PMOS redrawn).
       The same core with each unit as one device (the kit's own reading of a PCell) gives NF
       2.35 dB, S11 -11.8 dB and K 5.95 (scratch run). CI over the five corners, extracted:
       NF 1.88 to 2.75 dB, S11 -11.6 dB at worst, K 5.27 at least.
   * - 24
     - The README's first command fails on a fresh clone, because rf simulates the drawn core
       before the layout exists.
     - serious
     - make draws the layout first.
     - .ci/run runs make in its clean checkout before make test.
   * - 25
     - By hand estimate the metal of the RF core carries more current than the kit allows on
       Metal1 at x and M1's drains.
     - serious
     - Both layout scripts list every strap and via array that carries bias current, with its
       current at ff_hot, code 31, and the kit's limit, and fail when one is over. The x and s
       straps are Metal3 buses between units, and M2's strips carry vias at their outer ends.
     - make density writes doc/notes/current-density.md. The closest item of suil_rf is M2's
       0.28 um Metal1 strip at 0.229 mA against 0.28 mA.
   * - 26
     - The main replica's source return puts it 11 to 17 mV above vss, and it is drawn unlike M1.
     - moderate
     - The replica is one rfnmos unit exactly like M1's, between two dummy units, with its own
       Metal3 source strap and a Via2 on each of its source vias. Mbase is split around Mtop.
     - Its drop is 1.20 mV typical and 2.54 mV at the largest sheet and via resistance
       (doc/notes/mirror-replica-layout.md). m1_ratio 95.3 to 105.0 over the corners (CI),
       94.1 to 104.5 with the mirror's PMOS in 48 um fingers (CI run of 2d9235f).
   * - 27
     - M1's body is tied only at the core's ring.
     - moderate
     - Every unit sits in its own guard ring, and the rings abut into one tap row under and
       over every unit of each row, joined to the substrate ring at both ends of the row.
     - DRC and LVS of suil_rf in CI, and every extracted row.
   * - 28
     - The IM3 slope is printed but never judged, and it is taken on the larger product, which
       can change between the levels.
     - moderate
     - twotone prints both products' slopes at the best code and with the aux off, and two rows
       of the project's own hold the aux-off slopes at 3 within 0.3. The passive floor deck also
       runs with a known cubic at -90 dBc.
     - twotone in CI (slope_off_lower and slope_off_upper rows). tests/test_passive_floor.py:
       the cubic reads within 0.01 dB of its closed form. tt's best code at reltol 1e-6 with a
       1 ps step: +6.85 against +6.83 dBm (doc/notes/twotone-convergence.md).
   * - 29
     - A failed two-tone run is quoted as a figure, and the schematic two-tone crashes.
     - moderate
     - A transient whose windows disagree runs once more with 60 ns of settling, doc/sweep.py
       refuses a log without its final figures, make's targets fail on a failed simulation, and
       the probed core's x is written under a name of its own.
     - make corners: the ss_hot search finishes (code 31, +3.53 dBm). tests/test_sweep.py. The
       model runs with --schematic at tt.
   * - 30
     - The function testbench's settling and off current are judged by nothing, the settling
       error is not checked at the end of each window, and the off current is read while the
       bypass capacitors still charge.
     - minor
     - Rows of the project's own for settle_ns (2 us), settle_error_lsb (0.5 LSB) and
       supply_off_ua (10 uA), the error read just before each tone window, and the off current
       read 1.0 to 1.195 us after the ramp (doc/notes/function-off-current.md).
     - function at every corner in CI.
   * - 36
     - The quoted IIP3 holds only up to about -32 dBm per tone, and the two-tone rows took the
       -38 dBm figure where the plan meant the lower of the two levels'.
     - serious
     - twotone scores every code by the smaller of its IIP3 at -38 and -32 dBm per tone and the
       rows take that figure. make levels sweeps IM3, IIP3, gain and the least VDS over VDsat of
       M1 and M2 from -40 to -20 dBm per tone at tt and ss_cold, and finds the input P1dB at
       every corner. A lower cascode gate at the higher supplies gave M2 more room; the range is
       still short of the design's budget (doc/notes/input-range.md).
     - levels at tt on 08f9123, code 15: +5.28 dBm at -38 dBm, +4.34 dBm at -32 dBm, +0.18 dBm
       at -29 dBm (5.09 dB lower), -5.30 dBm at -26 dBm; M2's least VDS over VDsat is 63 mV at
       -29 dBm (40 mV before) and -70 mV at -26 dBm. Listed in signoff/pending as level-range.
   * - 31
     - No mirror on a 0.72 V supply can bias M1's replica, whose VGS is 0.81 V at tt and 0.86 V at
       ss.
     - serious
     - The 0.8 V version's mirror, DAC and logic run from vdd_d (1.08 to 1.32 V), and only M1, MA,
       M2 and their coils draw from vdd. The power-up order is in the datasheet.
     - function of suil_lv at every corner (CI of 90a3fc0): vaux settles in 277 to 1815 ns with
       at most 0.34 LSB left (ss_cold), every device and mirror leg keeps 119 mV or more with the
       tone on (ss_hot, the main feed), and both supplies together draw at most 2.04 uA with en
       low (ff_hot).
       doc/notes/mirror-lv.md gives each leg at the corners and crossings.
   * - 32
     - Each coil tuned alone makes x1 about 240 ohm and 40 degrees inductive, which cancels the
       input's real part and takes M1 out of saturation at 0.72 V.
     - serious
     - x1 is padded with Cx1 (36 um, about 1.9 pF), Lp is 1.8 nH and Lsec 2 nH at k of 0.7, tuned
       together against M2's input. A nearly real x1 still took the input's real part to about
       10 ohm, so Ls went to 0.55 nH (doc/notes/lv-input-match.md).
     - The x1 testbench at every corner in CI, with rows of the version's own (at most 50 ohm and
       within 20 degrees of real from 2.40 to 2.48 GHz at codes 0 and 31, CI of 90a3fc0): 38.7 to
       43.4 ohm, and 6.3 to 14.1 degrees at tt and the slow corners but 23.1 and 23.5 degrees at
       the fast ones, listed in signoff/pending; drain over gate-source swing 1.12 to 1.21. s11
       and stability rows of suil_lv: worst S11 -9.8 dB (ss_cold), least K 7.05.
   * - 33
     - 5 mA in M1 and 2.5 mA in M2 at 0.8 V already take 6 mW, so 6 mW cannot hold both branches.
     - moderate
     - Superseded by finding 37: M2 carries about 5 mA and the budget is 9 mW over both supplies.
     - The power row of suil_lv sums vdd and vdd_d: 8.95 mW at tt (8.46 and 0.49 mW, CI of
       90a3fc0), inside the 9 mW budget, with M2's feed at 32 fingers (9.14 mW at 34 fingers).
   * - 34
     - The NF budget of 3.5 dB at tt lies below what the shared input network already gives on
       the RF device model.
     - moderate
     - NF at most 0.3 dB above the 1.2 V amplifier's at tt, at most 4.5 dB at the worst corner.
     - rf of suil_lv in CI (90a3fc0): 2.63 dB at tt against the 1.2 V amplifier's 2.35 dB
       (extracted), 3.07 dB at ss_hot.
   * - 35
     - The version's rows left out the model's IIP3 at the worst corner and its agreement with
       the two-tone at tt.
     - moderate
     - Both rows, and the model's mismatch row, are in signoff/suil_lv.limits.toml.
     - They stand in signoff/pending (suil_lv:spec:iip3, agreement and iip3_mismatch) until the
       version's model is built.
   * - 37
     - 2.5 mA in M2 cannot carry M1's signal current at -29 dBm per tone, about 2.5 mA peak.
     - serious
     - M2 is biased near 4.9 mA at tt, about twice its peak signal current at -29 dBm per tone by
       hand estimate, from two fingers of its own RF device, whose gate is tapped at 1/1.092 of
       vbc2 so that M2 holds 92 to 108% of it over the corners.
     - Mirror block check: M2 4.56 to 5.26 mA at the corners, sigma 3.3% over 8 samples (with the
       earlier 34-finger feed). The version's two-tone at both levels in CI: 6.51 dB over the aux
       off at tt, code 13. The level sweep was not run for the version.
   * - 38
     - An 80 ohm x1 raises M1's Miller factor to about 3.2 and detunes the reused input network
       (S11 near -5.7 dB at 2.48 GHz).
     - serious
     - x1 at most 50 ohm and within 20 degrees of real, with the drain-to-gate gain printed, and
       Lg, Ls and Cex retuned with the version's core in place.
     - As finding 32.
   * - 39
     - The crossings were not rerun on the changed bias, and M2's headroom at ff, 85 C and 1.08 V
       may fall near 100 mV.
     - moderate
     - make crossings rerun, and the function testbench run at that crossing.
     - doc/notes/crossings.md: every block works at every crossing; at ff, 85 C and 1.08 V the
       cascode gate drops 71.9 mV and M2 keeps 109 mV with the tone on (extracted core). The
       headroom on mismatch samples at the slow corners was not run.
   * - 40
     - The 0.8 V budgets ask more than the shared stage gives at 1.2 V (S11, IIP3, cancellation
       away from tt).
     - moderate
     - A budget that both versions miss is listed with both figures, and the version's attempts go
       to what the transformer changes.
     - signoff/pending, rows starting lv- (S11, cancellation, the mirror's base replica,
       the level sweep) with both versions' figures where both miss.
   * - 41
     - The 1.2 V mirror's 58 feed fingers would run M1 about 11% over at the 0.8 V version's drain
       voltage, and the feed keeps only 98.2 mV at ss_hot.
     - moderate
     - suil_mirror_lv feeds the replica with 52 fingers, and its self-cascode tops are 4 times
       their bottoms' W/L.
     - Mirror block check: M1 4.51 to 5.39 mA (90.3 to 107.9% of 5 mA), the main feed 119 mV at
       ss_hot. Fingers of 96 um gained the feed only 5 mV and slowed vaux's settling at ss_cold,
       so the 48 um fingers stayed (doc/notes/mirror-lv.md).
   * - 42
     - The resonator's comment names Lx where Cb sets the branch at the 80 MHz spacing.
     - minor
     - The comment in suil_lna.sp gives the branch at 80 MHz (Cb's 200 ohm) and at 2f (Lx's
       180 ohm).
     - Reading.
   * - 43
     - The documents had the code chosen once after power-up and ff_hot as the worst corner; the
       null moves with temperature, and ff at 85 C and 1.08 V reads lower.
     - minor
     - README and datasheet say both.
     - Reading.
