SUIL design review
==================

The plan was reviewed before design work by reviewers who had no part in it and who were given
only the requirements and the plan. Each finding below was worked as a concrete failing case and
the plan was fixed before the first circuit. The last column says what covers the case and what the
schematic first cut measured. Figures marked *rf*, *twotone*, *function* and *stability* come from
``signoff sim signoff/suil.toml BENCH --corner tt`` on the schematic. Figures marked *block check*
come from ``benches/blocks/*_check.sp``, run at each corner outside the sign-off tool.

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
     - DAC block check: 3.30 mV at tt, 3.59 mV at ss and -40 C, 3.62 mV at worst, monotonic at
       every corner. The rf trim, a DC crossing of M1 and MA alone, chose code 5 at tt, 3 to 6 over
       8 mismatch samples and 0 to 11 over the corners, so the end margin is not met yet (listed
       in signoff/pending until the model picks the code). twotone found code 20 best at tt.
   * - 2
     - Ls scales the third-order residue but does not set its phase, so an imaginary residue of
       about 0.1 of M1's g3 caps the improvement near 10 dB.
     - serious
     - Ls low, the improvement budgeted as M1's g3 over the residue, and the bias-network knob
       dropped. The first cut went further: Ls is 0.15 nH, below the planned 0.45 to 0.7 nH,
       because the input Q was raised to near 3 (finding 3).
     - twotone: the residue left at the best code is mostly imaginary in the lower product. The
       model's A3 against Ls and Ctot is not built yet.
   * - 3
     - The mixer's on switch caps IIP3, and neither the trim nor the model saw it.
     - serious
     - Gain of 18 to 19.5 dB at tt, the load swept as a third path in the model and the trim.
       The first cut found the on switch expansive, the same sign as the aux device, so M1 must
       outweigh it: the input Q was raised to near 3, the cascode widened and the tank loaded to
       a Q near 3 (doc/notes/mixer-load-is-expansive.md, three recorded attempts).
     - twotone at tt, and a diagnostic two-tone with a linear 518 ohm load in place of the mixer
       (doc/notes/linear-load-diagnostic.md). The model's load path is not built yet.
   * - 4
     - IM3 at the best code lies near the Newton tolerance on the 1.2 V drain node, so
       iip3_gain or agreement could pass or fail on a numerical spur.
     - serious
     - Two levels 6 dB apart with a slope of 3 within 0.3, settings from a convergence run, a
       settled window with two consecutive windows agreeing, and an all-passive deck showing IM3
       below -110 dBc.
     - tests/test_passive_floor.py (-238 dBc at reltol 1e-5 and a fixed 1 ps step). twotone
       fails when its two windows differ by more than 0.5 dB in IM3, and prints the slope.
   * - 5
     - A PMOS-fed cascode gate at ss, -40 C and 1.08 V puts node x near 0.06 V and M1 in triode.
     - serious
     - vbc is vdd less a small mirrored drop through rppd, no PMOS in its path, M2 at an overdrive
       of at most 0.15 V.
     - Mirror block check: with M2 at 160 um M1 kept only 61 mV over VDsat at ss and -40 C. M2 is
       now 640 um and the drop 10 mV. function prints headroom_mv at every corner with the tone
       on: M1 keeps 78 mV at ss and -40 C, still short of the 100 mV budget (listed in
       signoff/pending).
   * - 6
     - Eight two-tone transients of 95 to 190 s each put 12 to 25 minutes on CI's critical path.
     - moderate
     - Six transients in CI, at most three ngspice processes at once, wider searches as a make
       target.
     - Until the model picks the code, twotone searches from the trim in rounds of at most three
       transients (up to 18 in all, by count), because the trim's DC crossing lies about 12 codes
       from the two-tone optimum. Its CPU seconds and transient count are printed and recorded in
       the README. The 2 ps step from the convergence run cut each transient by about 40%.
   * - 7
     - At ss, -40 C and 1.08 V a 5/0.13 um transmission gate near 0.55 V conducts about 35 uS, so
       the tree cannot settle within 1 us behind a large bypass.
     - moderate
     - Gates sized at ss_cold, settling budget of 2 us for enable and for the largest code step.
     - DAC block check: 697 ns at ss and -40 C for the 0 to 31 step (3 um gates, 1 pF load).
       function prints settle_ns at every corner: 356 ns at tt and 1182 ns at ss and -40 C, after
       Cc was cut from 2 pF to 1 pF because Cc through Raux was most of the tree's load.
   * - 8
     - A 2% main-mirror sigma needs a replica of 0.5 to 1.9 mA, over the bias budget.
     - moderate
     - A replica of at least 100 uA from repeated instances, a budgeted sigma of about 5%.
     - Mirror block check, 8 seeds at tt: M1 sigma 4.8%. rf under mismatch prints M1's current
       in each sample (gain_mismatch and power_mismatch rows).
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
     - When the core is drawn, a configuration of kind analog puts the extracted suil_rf and
       suil_mirror into suil_lna and holds the rf, twotone and agreement rows there, failing if
       either extracted netlist is missing.
     - Not built yet: listed in signoff/pending (layout of suil_rf and suil_mirror, extracted rows).
