.. ===========================================================================
.. design_review.rst  review findings and their coverage
.. ===========================================================================

=========================
hokan-mash design review
=========================

1 Findings on the plan
======================

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Each finding below was worked as a concrete case.
The table gives the failing case, its severity, the fix taken in this design
and the bench or run that covers it. No limit of the specification was eased
by any fix.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The fit bench drove d from a free pseudo-random sequence, so the
       open-loop first integrator clipped within a few cycles and the fitted
       g, p and offset were wrong at every corner.
     - Serious
     - d comes from an ideal first-order loop run in the model on a seeded
       multi-level input with held segments. The fit bench fails if v1
       leaves +-0.5 V.
     - The fit run (``bench/int_fit.spice``) stops if v1 or v2 leaves
       +-0.5 V in its window. Known-answer tests of the fit in
       ``tests/test_model.py``. Row model_agreement on ``model_replay``.
   * - R2
     - At t = 0 the latches are metastable and the switched-capacitor CMFB
       has no DC path, so the outputs start near a rail and the first 20 to
       50 cycles are lost.
     - Serious
     - Every long deck sets the latches, cmc, CMFB plates, outputs and
       summing nodes with ``.ic``. ``modulator_dc`` fails if either output
       common mode is more than 5 mV from vcm at cycle 40. Cr >= Cc/4.
     - ``modulator_dc`` (its post step exits non-zero on the common-mode
       check). ``model_replay`` prints both common modes at cycle 40 under
       the project row replay_common_mode (at most 5 mV).
   * - R3
     - A plain folded cascode reaches about 57 dB at ss_1v7_105c by hand
       estimate.
     - Serious
     - Sources and sinks use L >= 2 um, cascodes L >= 1 um. The gain is
       measured at every corner. Gain boosting is held back unless 60 dB is
       missed.
     - ``ota_dc`` at every corner (row ota_dc_gain).
   * - R4
     - The 200-cycle transistor run was budgeted at 5 minutes.
     - Serious
     - Run times are recorded in the README. Mismatch uses 5 samples and
       faults are planted on short benches. Long decks set tmax and save only
       the nodes they need.
     - Recorded CPU times in the README.
   * - R5
     - A least-noise trim over 65,536 cycles picks a neighbouring code too
       often.
     - Serious
     - The trim capture is 262,144 cycles and shorter captures are refused.
     - ``tests/test_model.py``: a model capture of known leakage returns its
       code, ties break to the lower code with the codes in either order, and
       a truncated or mismatched capture is refused.
   * - R6
     - Constant-gm bias raises the stacked overdrive at the slow hot corner,
       which eats the output window.
     - Serious
     - The output window is 0.55 to 1.25 V a side. The cascode biases track
       the stacked devices.
     - ``ota_dc`` (gain over the output sweep), ``int1_step``, ``dc_error``,
       and the crossing runs of ``make crossings``.
   * - m1
     - The leak was written with Cp in the numerator.
     - Minor
     - 1 - p1 = Cs1/(Cf1 A0).
     - The model fits p1 on transistors (``model_sndr`` prints leak1_ppm).
   * - m2
     - Strobing on p2 falling while p2d still held the DAC could join vrefp
       and vrefn through a switched plate.
     - Minor
     - The comparators are clocked by p2d and strobe on its falling edge
       through their own inverter.
     - ``comp_decide``, ``modulator_dc``.
   * - m3
     - A 0.1% band around the ideal step is never entered because of the
       static gain error, and a step from zero leaves the output window.
     - Minor
     - ``int1_step`` runs from -0.4 to +0.4 V and takes its final value from
       an extended p2.
     - ``int1_step`` (row int1_settling).
   * - m4
     - The hold-phase loop of an integrator is faster than the benched one.
     - Minor
     - ``int_loop`` measures both phases and the non-overlap gap.
     - ``int_loop`` (project rows hold_phase_margin and gap_phase_margin).
   * - m5
     - A CMFB without vdd could only use NMOS switches, which barely conduct
       near 1 V at ss_1v7_m40c.
     - Minor
     - ``cmfb_sc`` has vdd and transmission gates on its vcm and output
       sides.
     - ``cmfb_loop``, ``modulator_dc``.

2 Cases from the second review
==============================

Three further cases were worked from the plan. Each one held for the plan as
written, and each is now covered as below. Case S1 was shown on the schematic
at tt_1v8_27c with the d2 output of the modulator tied to vdd through 1 ohm in
a scratch copy: ``modulator_dc`` printed a DC error of 0.000% of full scale,
within its row, while ``d2_sign_misses`` read 160 of 160 cycles and the
second-stage replay error read 28.6% of full scale.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A second stage that is dead or inverted still passes the DC error row,
       because the differentiator removes the DC of d2 and d1 alone meets 1%
       of full scale.
     - Serious
     - The ``modulator_dc`` post step checks that each captured decision
       agrees with the sign of its integrator output beyond 30 mV, and replays
       each step of the second integrator from the measured v1, v2, d1 and
       d2.
     - Project rows stage1_decisions, stage2_decisions and stage2_function on
       ``modulator_dc``, and stage2_model_agreement, the open-loop replay of
       v2 over 200 cycles in ``model_replay``.
   * - S2
     - The OTA gain was measured only at balance, while the first integrator
       swings 0.6 V at -6 dBFS.
     - Serious
     - ``ota_dc`` sweeps the differential output over +-0.6 V and reports the
       lowest incremental gain as ``gain_db``.
     - ``ota_dc`` at every corner (row ota_dc_gain).
   * - S3
     - The CMFB margin was measured in the heavily loaded phase only.
     - Serious
     - ``cmfb_loop`` runs each OTA in p2 and in p1 with that phase's switch
       states and loads, and prints the lower margin as ``pm_deg``.
     - ``cmfb_loop`` (row cmfb_phase_margin).

3 Findings on the first cut
===========================

The landed first cut was read block by block and bench by bench, with short
runs of single benches, before the first integrator was drawn. The table
gives each finding with its failing case, its severity, the fix and the
bench or run that covers it. The OTA headroom at the hot crossings (X1) was
found in the first crossing runs outside the project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Loads counted twice: outp carried 30 fF in ota_fc, 30 fF in int1 and
       50 fF in the modulator, cmc its 5 fF in both int1 and cmfb_sc, and
       the comparator's q and qb their 50 fF inside the cell.
     - Serious
     - Each net is loaded once, at the level that owns it. Port-net loads
       left ota_fc, cmfb_sc and the comparator. The drawn ota_fc, cmfb_sc
       and int1 hold devices only, since their extractions stand in for the
       inner-net loads, and the level above loads their ports.
     - Every bench of the modulator. LVS of int1, ota_fc and cmfb_sc.
   * - S2
     - ``ota_dc`` measured a standalone ota_fc, so once int1 is drawn the
       gain row would still read the schematic OTA.
     - Serious
     - ``ota_dc`` instantiates int1 and drives its summing nodes, with only
       int1's ports used for the measurement.
     - ``ota_dc`` (row ota_dc_gain) on the extraction, in
       ``signoff/int1.toml`` and ``signoff/hokan_mash.toml``.
   * - m1
     - The plate and summing nets between sw1 and int1, and between sw2 and
       int2, carried no load.
     - Minor
     - Those nets carry 50 fF each in the modulator and in every bench that
       joins a switch cell to an integrator. With the changes of S1 the step
       at ss_1v7_m40c moved from 36.3 to 36.7 ns (single ``int1_step``
       runs, schematic).
     - ``int1_step`` (row int1_settling).
   * - m2
     - The hold-phase margin (54.5 degrees at ff_1v9_m40c) was held to
       nothing and the non-overlap gap was never measured.
     - Minor
     - ``int_loop`` also runs the gap with every switch open. Both margins
       are project rows of at least 45 degrees.
     - ``int_loop`` (rows hold_phase_margin, gap_phase_margin).
   * - m3
     - The gain was read over +-0.6 V, inside the 0.55 to 1.25 V window a
       side.
     - Minor
     - ``ota_dc`` sweeps +-0.7 V. A -6 dBFS sine on transistors (300
       cycles, schematic) peaked at 0.578 V of v1 at ss_1v7_105c, which
       with 30 mV of comparator offset and 10 mV of common-mode error stays
       inside 0.7 V.
     - ``ota_dc``; ``make sine``, recorded in ``runs/sine.txt``.
   * - m4
     - No bench started from rest.
     - Minor
     - ``powerup`` ramps the supply, references and input in 1 us with no
       ``.ic`` and runs the whole modulator at 0.3 FS for 139 cycles.
     - ``powerup`` (rows powerup_common_mode, powerup_common_mode_ripple,
       powerup_dc_error).
   * - X1
     - At the slow, hot, low-resistance crossing the bias runs 1.5 times its
       typical current and ``ota_dc`` read 59.9 dB over +-0.6 V on the
       schematic of the first cut, with both cascodes out of saturation at
       the ends of the swing.
     - Serious
     - The cascodes were widened and their bias legs retuned (design
       failures, section 2.7), and the compensation raised to 1.15 pF to
       keep the hold and gap margins. Gain boosting was not needed. Once the
       extraction added its output wiring, the compensation came back to
       1.06 pF (design failures, section 6.6).
     - ``ota_dc`` at every corner and crossing; ``int_loop`` and
       ``int1_step`` for the stability and speed that the change costs.


4 Findings on the model, trim and flow
======================================

The landed model, fits, trim procedure, logic flow and drawn first
integrator were read, and ``model_sndr``, ``model_replay`` and the flow were
run once each. The table gives each finding with its failing case, its
severity, the fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The trim left out three Hann bins around the tone, so a tone off the
       bin grid leaked about -47 dBc into the band and the leakage moved
       with the code. With a leak of 4.6/4096 the model returned code 4
       with the tone on bin 1440 of 262,144 cycles and another code at bin
       1440.56, and over ten random leaks and tones half the codes were
       wrong, by up to 5.
     - Serious
     - The tone is taken out by a four-parameter sine fit weighted by the
       Hann window, and the noise is read on the residual (design failures,
       section 7.15). The SNDR of ``model_sndr``, ``make sine`` and the
       datasheet uses the same measurement.
     - Eight cases of known leak with tones off the grid and the failing
       case of this finding in ``tests/test_model.py``; ``model_sndr`` with
       a tone at bin 523.37 (row sndr_trimmed).
   * - t2
     - The fitted leak was about a quarter of Cs/(Cf A0) from the balance
       gain that ``ota_dc`` reads, and the README put it down to the gain
       falling with swing, which can only raise the leak.
     - Minor
     - ``int1_leak`` reads the first integrator's own leak and its
       summing node at held levels. The fit agrees with the integrator's
       own decay; the OTA's gain in place is 7 dB above its DC gain, and
       part of the summing-node error is returned by an element not found
       (design failures, section 7.16). README and datasheet give the leak
       at each corner as the fit and the probe read it.
     - ``make leak``, recorded in ``runs/leak.txt``, outside CI.
   * - t3
     - The in-band probe of the noise deck read (Cs + Cp)/Cf times the
       OTA's noise where the integrator keeps Cs/Cf of it, about four times
       high in power, and the p1 probe read 39.2 uV against 45.5 uV of kT/C.
     - Minor (erred safe)
     - Both phases are probed on the sampling and DAC capacitors, and the p1
       charge is taken at no less than kT C, because the kit's switch noise
       reads 17% low in power (design failures, section 7.17).
     - Known answers of kT/C through the noise deck's analysis and of the
       sampled charge in ``tests/test_model.py``.
   * - t4
     - The datasheet generator (1,447 lines) judged every row again from
       ``values.csv`` with its own limit check.
     - Minor
     - A short generator takes each row's status and worst figure from
       signoff's report, and the source of each figure from the cells that
       the bench's runs simulated.
     - ``tests/test_datasheet.py``; ``make datasheet``.
   * - t5
     - The README's table of results said that the model and flow rows were
       not built, although CI met them.
     - Minor
     - The README's table is filled from the last whole sign-off run, each
       figure marked model, schematic or extracted, with its run.
     - README, section 2.


5 Findings on the running modulator
===================================

The table gives the one finding made on the running modulator after every
leaf was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Both OTAs stepped in one p2 on a shared bias, and v1's 0.8 V step
       took 40.07 ns at ss_1v7_m40c.
     - Serious
     - A bias cell for each stage, the first with three times the vcp leg
       (design failures 8.1).
     - ``int1_step`` in the modulator.
