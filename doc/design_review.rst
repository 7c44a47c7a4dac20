.. ----------------------------------------------------------------------
.. design_review.rst   Design review findings and their coverage
.. ----------------------------------------------------------------------

=====================
rumdac Design Review
=====================

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the
specification and the plan. The cases were worked by reading the plan.
A second review of the plan added case S1. The table below gives each finding,
its severity, the fix taken and the bench or run that covers it. A bench named
here is in ``bench/`` and runs through ``signoff`` at the corners that its row
names.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Input-switch p-well tied to the input: at +0.8 V the code-6 unit 0 of
       the positive side sits at VREFN while its p-well is at VCM + 0.4 V, a
       0.8 V forward-biased drain junction.
     - Fatal
     - The p-well follows the booster capacitor's bottom plate (input while
       on, ground while off).
     - ``stage`` prints ``junction_bias_v``, held to 0.3 V by the project's own
       row ``switch_junction_bias``, and the residue error at codes 0 and 6.
   * - R2
     - The switched-capacitor CMFB node and the summing nodes have no DC path,
       so .op, .dc and .ac bias the OTA by leakage.
     - Fatal
     - The ota bench takes its operating point from a settled transient and
       holds those nodes through a bench-only DC path. Every transient bench
       starts with five warm-up conversions.
     - ``ota`` prints the held and transient values of those nodes.
   * - R3
     - CK2 and CK2D fell together, so the next-stage sample raced the output
       reset.
     - Serious
     - CK2D falls 1 ns after CK2, and the benches load the stage with a
       200 fF sampler a side clocked by CK2 through its own buffer.
     - ``settle``, ``stage`` and ``typ`` read the residue on that sampler.
       ``make skew`` moves CK2D by 200 ps each way (finding F4).
   * - R4
     - The sfdr bench held no sample taken at CK1 fall.
     - Serious
     - The bench reads the held voltage across the units between CKS fall and
       CK2D rise, with the MDAC core in place.
     - ``sfdr``, and ``make cks``, which moves CKS alone by 0.5 ns (finding
       F4).
   * - R5
     - The settling budget did not close at ss, where a MIM unit is 57.9 fF
       and the load 434 fF.
     - Serious
     - Slew current 24 uA a side, tau 4.7 ns, gm 0.5 mS and 250 MHz loaded at
       ss, 70 degrees of phase margin by design.
     - ``ota`` prints gm, unity-gain frequency, phase margin and slew current.
       ``settle`` prints the error at 92 ns and 96.9 ns.
   * - R6
     - DAC timing came from ideal bridge delays, with no setup to CK2D.
     - Serious
     - The controller gives unit bits as levels, the MDAC drivers gate them
       with CK2D, the controller is simulated as kit cells, and CK2D rises
       3.5 ns after CK2.
     - ``stage`` prints ``d_margin_ns`` with one input 1 mV above a threshold,
       held to 1 ns by the project's own row ``dac_setup_margin``.
   * - R7
     - A ramp to find each trip point to 1 mV needs hundreds of conversions.
     - Fatal
     - Every comparator gets its own input and all six trip points are found
       together by bisection with alterparam and reset, with the aperture
       error from the same session.
     - ``subadc``, and ``tests/test_bisect.tcl``, which finds known trip
       points to 1 mV with their signs.
   * - R8
     - 100 uA of ladder current through 25 ohm leaves 0.795 V between the
       reference pins, 15 mV of residue error at codes 0 and 6.
     - Serious
     - Every check takes Vref as the pin difference at the end of amplify.
     - ``stage`` and ``typ`` read the pins each conversion, and ``stage``
       prints ``vref_pins_v``.
   * - R9
     - CI time undercounted.
     - Serious
     - The CPU time of every bench is recorded in the README.
     - The README's table of bench times.
   * - R10
     - Settling and weights are specified on the extracted core, where the
       schematic gives every ratio exactly 1/8.
     - Serious
     - ``signoff/mdac_core.toml`` of kind analog runs the core row on the
       extracted core, and the stage benches simulate it too.
     - ``core`` at every corner, and ``settle``, ``settle20`` and
       ``weights`` on the extracted netlist (finding F8).
   * - S1
     - The calibration bench could take the model's capacitor values from
       block simulations with their own mismatch draws, so the model's unit 3
       would not be the unit 3 that was measured. Taking the measured weights
       as the capacitors instead would be circular.
     - Serious
     - The calibration bench must read the unit and feedback capacitances from
       the same loaded stage deck that produced the weights (as ``weights``
       already does for its own ratio), and never derive them from the
       weights.
     - ``calib`` reads each unit's and Cf's capacitance from the loaded deck
       of its own test-mode run (``bench/blocks.tcl``, each MIM found by its
       nets), and the weights only as measured figures.

2. Findings on the First Cut
============================

The first cut of the stage, and the plan for the drawn core and the model,
were reviewed against their measured figures. Findings F1 to F8 come from
that review of the first cut, and W1 to W5 from the review of the plan for
the drawn core and the model. The table gives the same columns as the first.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - ``README.md`` had grown to 1.67 MB, because one edit repeated a
       paragraph about 15,000 times.
     - Serious
     - The README was restored from the version before that edit and brought
       up to date.
     - ``tests/test_readme.tcl`` holds the README under 64 KB and fails on a
       repeated paragraph.
   * - F2
     - ``settle`` missed at ff with 2.17 mV. The bench set ``reltol`` with
       ``option`` in the control block, and the reference run's ``reset``
       dropped it, so the 1 us reference lost summing-node charge at the
       default tolerance.
     - Serious
     - The settling benches carry ``reltol=1e-5`` on an ``.options`` line of
       the deck, which ``reset`` keeps. The sub-ADC bench never set a
       tolerance and no longer resets, sfdr and weights carry theirs on an
       ``.options`` line, and stage runs at the default.
     - ``settle`` at every corner (0.080, 0.146, 0.019 and 0.093 mV at tt,
       ss, ss_cold and ff on the extracted core in the CI run of the
       README), one ff run at
       1e-6 that moved ``error_mv`` by 0.005 mV, one ``stage`` run at tt at
       1e-4 that moved ``residue_error_mv`` from 4.31 to 4.49 mV, and one
       ``sfdr`` run at tt at 1e-4 that moved it by 0.9 dB. typ, startup and
       weights were not rerun at a tighter tolerance.
   * - F3
     - ``sfdr`` missed at ss_cold with 60.7 dBc. The bench read the voltage
       across the units after CKS fall, and the charge frozen on Cf at CK1
       fall carried the OTA's open-loop output in reset (43 mV at the
       fundamental, 56.6 dBc in that charge term).
     - Serious
     - The feedback capacitors' output plates are held at VCM by their own
       switches while CK2D is low and join the outputs only while it is high.
       ``sfdr`` takes its figure from the charge that the next stage sees.
     - ``sfdr`` at every corner from the held charge. A diagnosis deck of the
       whole stage at ss_cold on the schematic core put the feedback term at
       57.3 dBc before the fix and 71.8 dBc after it, and the whole held
       charge at 56.7 and 72.5 dBc. The residue referred back to the input
       did not agree with the charge within 1 dB at tt (3.4 dB on the
       schematic core, 8.9 dB on the drawn core), because it also carries the
       OTA's virtual-ground error. The charge is the judged figure, and the
       residue figure is printed beside it.
   * - F4
     - The runs of R3 (CK2D skewed by 200 ps) and R4 (CKS moved alone by
       0.5 ns) had never been made.
     - Serious
     - Both are make targets outside CI.
     - ``make skew`` at tt on the extracted core moved the held residues by
       0.02 mV or less for CK2D 200 ps early or late (limit 0.1 mV).
       ``make cks`` at tt on the drawn core moved SFDR by +0.39 dB for CKS
       0.5 ns late and +0.27 dB for 0.25 ns early. CKS 0.5 ns early would
       fall with CK1, so that case was not run.
   * - F5
     - The benches' next-stage sampler, a standard-Vt gate of 2 and 4 um, left
       49.4 mV between the held sample and the output at ss_cold.
     - Serious
     - The sampler is a bootstrapped lvt NMOS of 4 um with its own booster,
       140 to 310 ohm over the corners and the residue range.
     - ``settle`` prints ``sample_kick_mv`` at every corner, 0.08 to 3.1 mV
       on the extracted core.
   * - F6
     - The ota bench built the feedback network from standard-Vt 2 and 4 um
       top-plate switches, not the core's lvt 10 and 20 um devices.
     - Moderate
     - The bench's network uses the core's own switch devices and sizes: the
       top-plate, feedback-plate, output reset and DAC switches, and an input
       switch on every unit.
     - ``ota`` at every corner, worst phase margin 83.0 degrees at ff.
   * - F7
     - CI took about 300 CPU minutes, 41 minutes of wall time on 8 cores, and
       would not finish within 120 minutes on 2 cores.
     - Serious
     - The settling benches run the core with its input switches, the
       sub-ADC bench leaves out the amplify phase, sfdr runs the sampling
       network, and benches set the largest time step.
     - The CI run of the release before the model: 24.5 minutes of wall
       time and 144.4 CPU minutes on 8 cores, against 160, and no run over
       20 minutes. The CI run of the release with the model took 55.9
       minutes and 333 CPU minutes, over the 220 of W2. The cuts of G7
       brought it to the figures of README section 5, still over the
       budget. Open.
   * - F8
     - On the extracted core the weights bench could not find its capacitors
       by name, and w and l in the netlist give only nominal values.
     - Serious
     - ``bench/weights.tcl`` finds each unit's MIM by its nets in the netlist
       that the run simulates, reads its drawn value in the loaded deck, and
       adds the unit's signed wiring coupling to the summing nodes.
     - ``tests/test_mim.tcl`` and ``tests/plant_mim.tcl`` (one unit planted
       1% large in a copy of the core), and ``weights`` at tt on the
       extracted core (0.0064 % in the CI run of the README).
   * - W1
     - The CPU budget for the drawn core did not close on the first cut's
       times.
     - Serious
     - As F7.
     - As F7, on the extracted core in every stage bench.
   * - W2
     - The model and the calibration add 75 to 115 CPU minutes.
     - Serious
     - One ceiling of 220 CPU minutes for the whole CI, the model fault aimed
       at the calibration bench.
     - The README's table of bench times from the CI run. The model fault
       reruns ``calib`` alone at ss. As F7. Open.
   * - W3
     - Calibration would see nominal capacitances, because the kit draws MIM
       mismatch inside each instance.
     - Serious
     - As F8. The capacitances are read from the loaded deck.
     - As F8, in ``calib`` too: its model is built on the capacitances read
       from each mismatch sample's own loaded deck.
   * - W4
     - Model agreement at ff rested on the settling miss at ff.
     - Serious
     - As F2.
     - ``settle`` at ff (0.093 mV on the extracted core in the CI run of the
       README).
   * - W5
     - The core row could not run with the input switch listed in the analog
       configuration.
     - Moderate
     - ``signoff/mdac_core.toml`` lists the drawn core, and the OTA and CMFB
       as LVS subcircuits, and ``bench/core.sp`` includes the switch netlist
       itself.
     - ``signoff run signoff/mdac_core.toml``.

3. Findings on the Release with the Whole Specification
=======================================================

The release with the whole specification built was reviewed in four
parts (circuits and benches, model and calibration, layout, and the
project's rules and figures), with planted and held-out runs at one corner
each beside a clean-clone CI run. Findings G1 to G12 are given below with
the same columns. G4 and G9 to G12 are open and are taken up with the
redrawn core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The calibration row could not fail: the uncalibrated INL was already
       0.28 to 0.34 LSB, and decoding with every weight the mean (0.37 LSB)
       or with the weights on the wrong units (0.60 LSB) passed the 1 LSB
       row. The calibrated INL (0.33 to 0.51 LSB) was worse than the
       uncalibrated one.
     - Serious
     - The calib bench builds its model as the model bench does and logs
       each unit's measured weight beside the model's own. They agree within
       0.016 %, and the model's exact weights give the same INL, so the
       weights are right. The calibrated INL stays at or above the
       uncalibrated one because the 9-bit back end steps in half a 10-bit
       LSB and the drawn units match within about 0.1 %; a scratch back end
       at Vref/512 gave 0.14 to 0.21 LSB calibrated against 0.27 to
       0.41 LSB (``doc/design_notes.rst``, section 1.7).
     - ``tests/test_calibration.tcl`` (model only): one unit planted 1 %
       large gives 0.165 LSB calibrated against 0.736 LSB, and the same
       weights one unit over give 1.125 LSB. ``make calplant`` on the
       extracted core at ss: 0.252 LSB calibrated against 0.697 LSB, the
       planted unit's weight 0.932 % above the others.
   * - G2
     - The INL measure let 64 codes go at each end, so with every unit 6 %
       small the calibrated INL read 0.08 LSB.
     - Serious
     - The INL is taken over the codes reached, and ``calib.missing_codes``
       (at most 0) and ``calib.end_codes_lost`` (at most 8) are rows of
       their own.
     - ``tests/test_calibration.tcl`` and ``tests/test_inl.tcl``: every unit
       6 % small reaches codes 23 to 1000, 23 codes lost, which fails the
       end-loss row, and the measure's own limit of 8 refuses the ramp.
   * - G3
     - The model's 20 MS/s SNDR rested on schematic settling: its time
       constant came from the ota bench and its slew rate from an assumed
       load, so its 20 MS/s step error was 2.4 mV at ss against the
       transistors' 10.8 mV.
     - Serious
     - The model bench runs the drawn core's settling circuit at 20 MS/s,
       fits slew rate and time constants on the full-scale step, and judges
       the model on a half- and a quarter-scale step with the own row
       ``model_settling_agreement`` (0.3 mV). A second time constant is kept
       only where it halves the fit error and leaves under 0.1 mV at the
       10 MS/s window.
     - ``model`` at every corner. The row is met at tt and ff and missed at
       ss and ss_cold, and stands in ``signoff/pending`` with its attempts
       (``doc/design_notes.rst``, section 3). ``tests/test_model.tcl``
       recovers known slew, time constants and tails.
   * - G4
     - The model's agreement rests on a fitted table of seven sampled-input
       errors, one a code. Zeroed, the model misses by 0.825 mV at tt, and
       two of the 16 comparison inputs were fit points.
     - Moderate
     - The comparison inputs are now apart from the fit inputs (G3). The
       table is to be replaced by named physical terms (input sampling
       gain, comparator kick).
     - Open.
   * - G5
     - The DAC setup margin row could not fail: a unit bit that settled after
       CK2D had no crossing in the measured window and dropped out of
       ``d_margin_ns``.
     - Serious
     - The stage bench writes every unit bit's last crossing between CK2
       rise and CK2 fall with its levels at CK2D and at the end of amplify,
       and ``measure/dac_margin.tcl`` counts a crossing after CK2D as a
       negative margin and fails where no bit moves or a level changes with
       no crossing found.
     - ``tests/test_dac_margin.tcl``, whose late bit reads -0.8 ns, and
       ``stage`` at every corner.
   * - G6
     - The datasheet generator re-judged sign-off: it recomputed limits,
       margins and met or missed, audited the sign-off table and relabelled
       the source.
     - Serious
     - ``doc/datasheet.tcl`` pastes the sign-off tool's ``spec/table.md`` and
       ``spec/values.csv`` as they are and keeps its label. The datasheet
       says in prose which blocks are extracted.
     - ``tests/test_datasheet.tcl``.
   * - G7
     - CI took 331 CPU minutes and would not finish within 120 minutes on 2
       cores, and ``make test`` failed in 1 of 8 fresh clones.
     - Serious
     - KLU in every transient deck that runs no ``.noise``, fewer warm-up
       conversions where a run showed the figure unchanged, the sub-ADC
       bisection on the comparators with the core run once a sample, the
       model's settling from its own block run in place of the ota bench's.
       Two test runs in one tree shared ``build/tests/model``, so ``make
       test`` now holds a lock on it.
     - The clean-clone CI run of README section 5: 223 CPU minutes and
       35.3 minutes on 8 cores, against 180 and 30, so the budget stands in
       ``signoff/pending`` (``ci:cpu_minutes``). Open. ``make test`` passed
       in 10 of 10 fresh clones.
   * - G8
     - The README and the datasheet quoted runs of earlier commits, and a
       document said that later commits changed no bench when they did.
     - Moderate
     - Every figure names the clean-clone CI run of the last commit that
       changed more than documents.
     - README section 5.
   * - G9
     - The startup row reads the output common mode while it still swings.
       On the extracted core at ss it goes +704, +252, +46, -7, -19.9 (the
       row), -23.0 mV and settles at -24.0 mV from the ninth phase on.
     - Serious
     - A settled-common-mode row of 10 mV, an exact sink replica, a
       shielded reference node and a centred control track.
     - Open. The earlier explanation, that the control node's wiring slows
       the recovery, is withdrawn: the recovery rate is as designed.
   * - G10
     - The drawn core's loads are in no stability row. It drives about
       0.8 pF a side against the plan's 434 fF and settles with a time
       constant of 4.1 to 4.9 ns at ss and ss_cold, and the sides' ground
       capacitance differs by up to 11 fF.
     - Moderate
     - Loop gain and phase margin measured on the extracted core as a row,
       the sides balanced, and ``measure/symmetry.tcl`` run as a bench.
     - Open. ``measure/symmetry.tcl`` now prints each side's wiring to its
       summing node and the worst mirror difference, and judges none.
   * - G11
     - The drawing is long and unbalanced in its drivers and judges itself:
       bottom-plate wires of 21 to 69 fF, no end dummies, clock buffers on
       the OTA's body rail, an antenna ratio of 715 on ck1, a general
       router in the script, and its own LVS verdict.
     - Serious
     - Drivers folded under the array, end dummies, rails, antennacheck, no
       router and no verdict of its own.
     - Open.
   * - G12
     - Capacitance-only extraction and ideal supplies hide the first
       silicon risk.
     - Moderate
     - One RC extraction run and one run with supply-pin impedance,
       recorded.
     - Open.
