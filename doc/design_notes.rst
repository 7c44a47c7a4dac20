.. ----------------------------------------------------------------------
.. design_notes.rst   Design failures met, with cause and fix
.. ----------------------------------------------------------------------

==================
rumdac Design Notes
==================

1. Circuit Failures
===================

Each failure below was met in simulation while the first cut of the stage was
built. Each note gives the cause and the fix. Figures name the bench and corner
that showed them.

1.1 Bootstrapped switch
-----------------------

* The transient stalled 0.5 ns into the run with a timestep too small. The
  kit's p-well diode has a near-zero internal series resistance that makes a
  stiff node. The diode instances set ``rs_int=0``, and the junction stays
  reverse-biased.
* The protection device's junction was forward-biased by 0.61 V at CKS fall,
  because its well followed ``mid`` down while the switch p-well was still at
  the input. The device got its own p-well tied to ``mid``, and the gate now
  discharges into the booster's bottom plate.
* The protection device saw 2.1 V drain to source while the gate was still
  boosted and ``mid`` was already at ground. Ending the discharge path at the
  p-well limits the pair to the booster voltage.
* The booster's top plate was drained below VDD at turn-off, with the
  precharge device forward-biased by 0.47 V, because the booster-to-gate device
  stayed on while the gate discharged. ``xpstop`` now pulls ``ctl`` to VDD and
  the discharge waits for the buffered clock through a NOR.
* The p-well was pulled to -0.15 V at turn-on, which put 1.95 V across two
  devices, because the booster coupled the floating bottom plate down while the
  gate charged. The bottom-plate discharge now releases slowly through a long
  series NMOS, so the plate stays at ground until the input device conducts.
* Ron was 411 ohm at ss with 3 um switches. They are 4 um wide, 300 ohm at ss.

1.2 OTA and common-mode feedback
--------------------------------

* The top current sources came out 7% low and starved the cascode branch,
  from a narrow 1/10 replica and a drain-voltage mismatch. A cascoded 1/5
  replica replaced it.
* The gain at the low output edge was 52 dB at ss, because the NMOS sinks were
  left 0.37 V and crushed the cascode. The triode bias device, the sinks and
  the PMOS cascodes were widened and the top sources lengthened, which gives
  60.3 dB at ss (``ota``).
* In the ota bench, a fixed hold on the CMFB node gave a DC output common mode
  of 0.59 V, because that node sees a gain of about 1000. The bench-only hold
  now tracks the output common-mode error. Inductor holds stalled the
  transient and were replaced by resistors, and 1 Tohm holds lost to ngspice's
  gmin, so they are switched to 1 Gohm after the transient.
* A weak next-stage sampler switch in the ota bench hid the 200 fF load near
  crossover and overstated the loaded unity-gain frequency (434 MHz instead of
  278 MHz at ss). The bench's sampler switch was enlarged.

1.3 Sub-ADC
-----------

* A 50 fF comparator sampling capacitor lost half the signal to the
  preamplifier's gate and Miller load. It is 100 fF.
* The latch's cross-coupled PMOS devices gave 8.4 mV of offset sigma at ff,
  where the preamplifier output sits at 1.45 V. The latch was enlarged (6.2 mV).
* Standard-Vt switches at 1.1 V barely conduct, which gave a 1.2 ns sampling
  time constant and 30 mV of aperture error, and left four comparators dead at
  ss_cold. The input, tap and top-plate switches are lvt.

1.4 MDAC core and stage
-----------------------

* The whole stage stalled in ngspice at CK1 fall (300 ns took over ten minutes
  where each block alone took seconds). Between CK1 fall and CK2D rise the
  summing nodes and the bottom plates float on capacitors alone. Every
  simulation now sets ``rshunt=1e12`` in ``signoff/rumdac.toml``, 1 pA at 1 V,
  or 1 uV on 50 fF in 50 ns.
* ``typ`` missed its row at tt with 22.7 mV, an error in proportion to the
  input's slope (about 2 ns of sampling advance). The standard-Vt top-plate
  switches at VCMI = 1.1 V carried 1.6 mV of tracking drop, and the OTA, open
  loop in reset, amplified that into 8 mV across the weak output resets. Both
  stored in the feedback capacitors. The top-plate switches are now lvt (10 um
  and 20 um) driven by stronger clock buffers, and the resets doubled.
  ``typ`` then read 6.2 mV.
* With the larger top-plate switches, ``stage`` read 27 mV against Vin taken
  at the input pins at the sampling instant, because the switches' charge
  kicks the pins through the 50 ohm source at exactly that instant. Against
  the source voltage the same run was within 4.1 mV. The residue rows take
  Vin from the source, ahead of the 50 ohm.
* The stage bench read 0.48 V of forward bias on the input-switch junctions.
  It came from the bench's 0.5 ns supply ramp at time zero, not from
  operation. The row now reads the sixteen measured conversions, and
  ``startup`` prints the bias through a 1 us power-up. That print reads up
  to 0.38 V at ss_cold and 0.31 V at ff during power-up, above the 0.3 V that
  the stage row holds operation to. Nothing yet limits it.
* The residue read on the bench's next-stage sampler carried that sampler's
  own charge injection (9 mV at tt). The residue rows read the outputs 0.2 ns
  before CK2 falls, and the injection is printed apart as ``sample_kick_mv``.
* The charge frozen on Cf at CK1 fall carried the OTA's output in reset.
  While the units track, the OTA is open loop with the top-plate switches'
  slope-dependent drop on its inputs, and it pulled its outputs off VCM
  through the output reset switches (43 mV at the fundamental and 56.6 dBc
  in that charge term at ss_cold). Cf's output plates (cfop, cfon) are now
  held at VCM by their own switches while CK2D is low, and join the outputs
  through lvt transmission gates only while CK2D is high. The sampled charge
  no longer depends on the OTA.
* On the extracted core at ss_cold the stage read 31.3 mV of residue error,
  about 4% of the previous conversion's residue. The standard-Vt switches
  that reset the feedback plates to VCM barely conduct at VCM at ss_cold,
  and the drawn plates carry about 100 fF of wiring beside Cf, so the reset
  did not finish within CK1. The resets are lvt devices of 5 um and 10 um
  now, and the stage reads 3.1 mV there.
* With the extracted core the output common mode five conversions after
  power-up reads 19.9 mV at ss against 0.4 mV on the schematic, within the
  20 mV row by 0.07 mV. Longer runs show that the fifth phase catches the
  common mode in its swing: it settles at -24.0 mV at ss from the ninth
  phase on, and at 22.2, 17.2 and 12.4 mV at tt, ff and ss_cold. The
  recovery rate is about 0.24 a period, as designed, so the control node's
  71.5 fF of wiring does not slow it, as this note first said. The settled
  error is not mended yet (design review G9).

1.5 Next-stage sampler of the benches
-------------------------------------

* The benches' sampler, a standard-Vt gate of 2 and 4 um, left 49.4 mV
  between the held sample and the output at ss_cold, because it stopped
  tracking there (6.7 mV behind after 45 ns at +0.2 V a side) and kept the
  200 fF load away from the OTA at tt (about 4.7 kohm near mid-scale). It is
  a bootstrapped lvt NMOS of 4 um with its own booster now, 140 to 310 ohm
  over the corners, and its kick is 1 to 5 mV at every corner.

1.6 Drawn MDAC core
-------------------

Each failure below was met while ``layout/mdac.tcl`` was written, in Magic's
full DRC, netgen LVS or the extracted netlist.

* Guard rings of different heights overlapped their contacts across
  subcells. The rings now sit 0.3 um apart, which still merges the n-wells.
* A MIM unit needs 1.34 um to unrelated metal3 (capm.11), which the
  neighbouring unit's tab broke. The columns are 1.2 um further apart.
* via4 is not allowed over the capacitor contact, so the top plates leave
  on metal4 stubs to lines in the gaps between rows, not on metal5.
* The metal3 pad at each via2 and via3 stack was below the minimum area. It
  is a 0.5 um square. Via2 pads stuck out of 0.30 um metal3 tracks, which
  are now 0.33 um wide.
* A stale ``mdac_core.mag`` from an earlier run was loaded and drawn over.
  The script empties ``build/layout`` first.
* With a sump and a sumn line in every gap of the array the two summing
  nodes coupled 22.5 fF. Each gap now holds one line, alternating between
  the nodes, and the coupling is 5.4 fF.
* The CMFB control track ran beside vresp (8.7 fF against 1.2 fF to vresn),
  so the common-mode loop followed the differential output and the core
  bench at tt swung 0.707 V and 0.822 V on the two outputs. The track lies
  between the two outputs now (5.8 and 3.7 fF), and the swings are 0.741 V
  and 0.771 V.
* On the first drawing the stage read 12.4 mV of residue error at tt on the
  extracted core, against 4.3 mV on the schematic. The trunks started
  3.3 um from the sumn line, so cfon coupled 7.1 fF to sumn against 5.55 fF
  from cfop to sump, and the negative side's residue gain was 1.4% low. The
  trunks now start 10 um from the row, outside the side-coupling halo.
* Each unit's tab coupled about 0.14 fF into the summing node of its right
  neighbour, which spread the units' couplings from 2.39 to 2.71 fF. The
  array's pattern is chosen so that the term cancels in every unit, and the
  couplings lie within 2.53 to 2.56 fF.
* The ck1_b and ck1_s tracks coupled unequally into the two summing nodes,
  and the cfon track ran beside ck1_b, so the clock-1 fall kicked one
  feedback plate and left about -12.6 mV of residue offset. The summing
  nodes share one row track, and the feedback-plate tracks lie more than
  8 um from the clock-1 tracks. The stage reads 3.1 mV at tt.
* Netgen keeps shorted dummy MIM units, so the script's own LVS drops MIMs
  whose two plates are on one net before matching, as the sign-off tool's
  LVS does. Netgen also reads no inline ``;`` or ``$`` comments, so the
  script strips them from its copy of the schematic.

1.7 Model and calibration
-------------------------

Each failure below was met while the model and calibration benches were
built, on the extracted core at tt unless a corner is named.

* The first model took its feedback factor from the ota bench (0.178) and a
  residue offset from the core alone, and missed the stage by 1.23 mV at 16
  inputs. The same core at +-0.1 V closed its loop with 14 % more error than
  that feedback factor gives, because the drawn summing nodes carry wiring
  that the ota bench's schematic network lacks (0.156 effective). With that
  value the model still missed by 1.07 mV, in a pattern that followed the
  code and not the residue.
* The sub-ADC's comparators share the input pins, and their preamplifiers
  kick them while the MDAC samples. With the sub-ADC beside the core, the
  residues at +-0.1 V moved by 0.2 mV, and the kick saturates beyond the
  outer thresholds. The model now takes its offset, feedback factor and a
  table of sampled-input errors from one block run of the input switches,
  core and sub-ADC with bench-set unit bits (``blocks::front``): three codes
  at zero input for the offset and feedback factor, and six inputs with
  small residues for the input errors. The stage then agreed within
  0.04 mV at tt.
* The first model bench through the sign-off tool read 1.33 mV at tt,
  because the model's sampled noise (0.21 mV rms) was on while it was
  compared with noiseless transistor runs. The comparison now runs the
  model without noise, and only the 20 MS/s spectrum takes it.
* At ngspice's default tolerance the 16 stage residues moved by up to
  0.114 mV against a run at 1e-4, more than a tenth of the 1 mV row. At
  3e-4 they moved by 0.042 mV at most, so the model's stage and front runs
  set 3e-4, which costs about a quarter less than 1e-4.
* The calibrated weights were first read on the next-stage samplers' held
  outputs. The sampler's kick grows with the residue, so a held weight was
  0.37 % below the residue step at ss, and the calibrated INL (0.67 to
  0.93 LSB over three samples) came out above the uncalibrated one (0.28
  to 0.34 LSB). The model's back end reads the OTA's outputs, so the
  calibration reads the weights there too, 0.2 ns before CK2 falls.
* The calibrated output then stopped short of codes 0 and 1023, because the
  weights carry the stage's gain error. Rescaling the digital output to
  full scale cost 0.2 LSB (0.46 LSB against 0.24 LSB on the same weights at
  ss), so the output is left unscaled. The INL is taken over the codes
  reached, and the codes lost at each end are a row of their own
  (``calibrated_end_codes_lost``, at most 8). With every unit 6 % small the
  model reaches codes 23 to 1000, so that row fails, as
  ``tests/test_calibration.tcl`` requires.
* The calibrated INL stayed above the uncalibrated one at ss (0.363, 0.443
  and 0.422 LSB against 0.282, 0.267 and 0.414 LSB on the three samples).
  The calib bench now builds its model as the model bench does (feedback
  factor, offset and input errors from ``blocks::front`` on the same sample)
  and logs each unit's measured weight beside the model's own test-mode
  weight (``calib_weights.dat``). They agree within 0.016 %, and within
  0.024 to 0.059 % with the earlier model, so the weights were never the
  cause. Decoded with the model's own weights, which are exact for it, the
  ramp reads the same INL to the last digit on every sample. The cause is
  the 9-bit back end, whose step is half a 10-bit LSB: fractional weights
  put each sub-ADC segment at its own offset on that grid, while equal
  nominal weights keep every segment on it. Scaling the weights by 1 +-
  0.0001 or 0.0002 moved the calibrated INL between 0.31 and 0.52 LSB. One
  run with a scratch copy of the back end quantised at Vref/512 (not kept,
  since the specification names a 9-bit back end) gave 0.138, 0.206 and
  0.203 LSB calibrated on the same samples, below the uncalibrated figures.
  The drawn units match within about 0.1 %, so their own error is below
  that grid. With a unit planted 1 % large the calibration wins clearly:
  0.165 against 0.736 LSB in the model (``tests/test_calibration.tcl``), and
  0.252 against 0.697 LSB on the extracted core at ss (``make calplant``).
* ``load()`` of the stage model wrote every named parameter into ``cf_p``,
  because Icarus 13 compares strings wrongly in a ``case`` statement. Names
  are now compared with ``==``, and an index must be one digit.
* The model's settling was taken from the ota bench on the schematic
  network (3.38 ns at ss) with a slew rate into an assumed load, while the
  drawn core settles with 4.1 to 4.9 ns at ss and ss_cold and slews at half
  that rate. At 20 MS/s the model's step error was 2.4 mV at ss against the
  transistors' 10.8 mV. The model bench now runs the drawn core's settling
  circuit at 20 MS/s with the sub-ADC beside it (``blocks::settle``), fits a
  slew rate, a time constant and, where it halves the fit error, a second
  time constant on the full-scale step, and judges the model on two smaller
  steps that the fit does not see. Without the sub-ADC the residues at tt
  moved by 0.85 to 0.92 mV, so it stays in. The fit is met at tt and ff
  (0.245 and 0.188 mV) and missed at ss and ss_cold (section 3).


2. Bench and Tool Failures
==========================

These cost runs but were not faults of the circuit.

* In an ngspice control block ``>`` and ``<`` redirect output and input, so
  comparisons are written ``gt`` and ``lt``.
* A ``tran`` step of 20 ps is also ngspice's largest step, which made every
  stage run several times slower. Benches use 0.5 ns and let the error
  control shorten steps at the edges.
* ngspice does not expand ``$&name`` inside ``@device[param]`` names, so the
  weights bench reads each capacitor on its own line.
* ``wrdata`` wrote vectors of different scales as garbage, so benches write
  their tables with ``echo``.
* The corner headers carry ``.option seed=1``, which wins over a later seed.
  Mismatch samples must take their seed from the sign-off tool's header.
* At ngspice's default reltol the sfdr bench read 55.7 dBc at tt, against
  73.0 dBc at reltol 1e-4, so the spurs were numerical. The bench sets 1e-4,
  and at that tolerance the ss_cold run did not finish within the tool's 30
  minutes in sign-off run 2. The bench now has 90 minutes.
* ``settle`` missed at ff with 2.17 mV in sign-off run 2. The bench set
  ``reltol=1e-4`` with ``option`` in the control block, and the reference
  run's ``reset`` dropped it, so the 1 us reference ran at the default
  tolerance and lost about 1.9 mV of summing-node charge during amplify.
  The settling benches now carry ``reltol=1e-5`` on an ``.options`` line of
  the deck, which ``reset`` keeps (the options printed after the reference
  run's transient show it). At 1e-4 the held samples still moved 0.25 mV
  between runs through the sampler's turn-off charge. At ff, 1e-6 moved
  ``error_mv`` by 0.005 mV against 1e-5. The sub-ADC bench never set a
  tolerance, so nothing was lost there, and it no longer resets. The stage
  bench runs at the default tolerance: one run at tt at 1e-4 moved its
  residue error from 4.31 to 4.49 mV, less than a tenth of its 8 mV row.
* At reltol 1e-6 every start from a supply ramp stopped with a time step
  too small at 61 ps, with VDD near 0.23 V. The settling circuit's supplies
  and references are steady from time zero.
* With the core's lvt top-plate switches and its feedback-plate switches in
  the ota bench, the DC gain sweep lost the Newton iteration at single
  points at ss (``Timestep too small`` at one hold voltage, and a false
  solution with zero output at another). The summing nodes are held through
  1 Gohm, which is comparable to the switch leakage at 105 C. The holds drop
  to 1 Mohm for the sweep only, where capacitors are open and the hold value
  does not enter the gain. The sweep then gave 61.9 dB at ss.
* The stage, typ and power benches had no largest time step, so they stepped
  at the 0.5 ns print step through every flat phase. They now pass 2 ns as
  ``tran``'s fourth argument. At tt the figures stayed within 0.02 mV
  (stage 3.089 mV, typ 5.645 mV) and power at 1.03 mW. The startup bench
  keeps its steps, because its figure moved by 0.07 mV at tt against
  0.07 mV of margin at ss, and the weights bench too, which ran no faster.
* ngspice prints a failed ``meas`` of a search with no crossing both as an
  ``Error: measure`` line and as a ``failed!`` line. The command benches
  let both through for the measures that a deck expects to fail, such as
  the stage's DAC timing search where no bit moves.
* Under the ``ngbehavior=hsa`` mode that the sign-off tool sets for the kit,
  the same sweep went into gmin stepping at most of its 1,001 points and
  took 186 s, against 2 s without that mode. With the 1 Mohm holds the ota
  bench runs in 20 to 160 s a corner.

3. Limits Missed and Closed
===========================

The table below gives each limit that was missed, its attempts and where it
stands. Sign-off run 2 was ``signoff run signoff/rumdac.toml`` on the first
cut. The CI run of this release is named in the README.

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Row
     - Figure now
     - Attempts
   * - settling, at ff
     - 0.080 mV at ff, 0.143 mV worst (ss), met
     - 1. Sign-off run 2, the stage as built: 2.17 mV at ff, 0.23 to 0.33 mV
          at the other corners. Two traced reruns of the ff deck showed both
          runs settled, so the 1.65 mV lay in the charge sampled.
       2. The reference run's ``reset`` had dropped the tolerance (section
          2). With ``reltol=1e-5`` on an ``.options`` line the settling circuit
          read 0.0057 mV at ff on the schematic core, and the CI run of this
          release 0.080 mV at ff on the extracted core. Met.
   * - sfdr, at ss_cold
     - 75.5 dBc at ss_cold, met
     - 1. The first clean-clone CI run, the stage as built: 60.7 dBc at
          ss_cold. That note put the cause in the read-out after CKS fall.
          A later diagnosis showed the held charge itself at 56.7 dBc, from
          the OTA's output frozen on Cf, so that reading was wrong.
       2. Cf's output plates held at VCM apart from the OTA (section 1.4),
          and the figure taken from the held summing-node charge: 72.5 dBc at
          ss_cold on the schematic core in the whole stage, and 75.5 dBc on
          the extracted core in the CI run of this release. Met.
   * - sfdr, residue against charge at tt
     - 8.9 dB apart, open
     - 1. The residue referred back to the input through the code and the
          reference pins read 76.8 dBc at tt on the extracted core against
          85.7 dBc from the charge (3.4 dB apart on the schematic core). The
          residue also carries the summing-node difference at the end of
          amplify, the residue over the OTA's open-loop gain, whose third
          harmonic (0.164 mV at tt) matches the gap (0.162 mV). The charge is
          the judged figure. No change was tried yet.
   * - settling_20msps (stretch)
     - 10.8 mV at ss, 0.76 mV at ff
     - 1. Sign-off run 2: 0.41 mV at tt, 75.6 mV at ss_cold.
       2. The settling circuit of this release, whose input steps start at
          CK2D fall: 0.245 mV at tt and 0.505 mV at ss_cold on the schematic
          core, 2.08 mV at tt and 10.8 mV at ss on the extracted core in the
          CI run. The cause of the difference between the two cores at
          20 MS/s has not been traced. A stretch row gates nothing.
   * - model_agreement
     - met at every corner (CI run in the README)
     - 1. Feedback factor from the ota bench and the offset of the core alone:
          1.23 mV at tt (section 1.7).
       2. Feedback factor from the core's own closed loop at +-0.1 V:
          1.07 mV at tt, following the code.
       3. Offset, feedback factor and sampled-input errors from the front
          block with the sub-ADC: 0.04 mV at tt, and with the front block at
          1e-4 0.10 mV at ss, 0.36 mV at ss_cold and 0.08 mV at ff (bench
          runs with ``signoff sim``). Met.
   * - inl_calibrated
     - met (CI run in the README)
     - 1. Weights from the held samples: 0.67, 0.73 and 0.93 LSB over the
          three samples at ss, above the uncalibrated 0.30, 0.28 and
          0.34 LSB (section 1.7).
       2. Weights from the OTA's outputs, output rescaled to full scale:
          0.46 LSB at ss without mismatch, against 0.24 LSB on the same
          weights unscaled.
       3. Unscaled output, INL between the codes reached: 0.33, 0.51 and
          0.42 LSB over the three samples at ss (``signoff sim``). The
          uncalibrated INL is already 0.28 to 0.34 LSB, because the drawn
          units match closely. Met.
       4. Model built as the model bench builds it, measured weights logged
          beside the model's: 0.363, 0.443 and 0.422 LSB calibrated against
          0.282, 0.267 and 0.414 LSB, the weights within 0.016 % of the
          model's, and the model's exact weights giving the same INL. The
          9-bit back end's half-LSB step sets the calibrated figure (section
          1.7). Met, calibrated not below uncalibrated at this mismatch.
   * - startup, at ss
     - 19.92 mV at ss, met by 0.08 mV
     - 1. The CI run of the release with the drawn core: 19.93 mV at ss
          against 0.43 mV on the schematic core at ss. The row reads the
          common mode while it still swings (+704, +252, +46, -7 and
          -19.9 mV over the first five phases), and it settles at -24.0 mV
          from the ninth phase on. The recovery rate is as designed, so the
          earlier reading of section 1.4, that the control node's wiring
          slows it, does not hold. The settled error is open (design review
          G9). No change was tried yet.
   * - startup, crossed corner ff_hot_lv
     - 21.3 mV (limit 20 mV), open
     - 1. ``make crossed`` on the extracted core: 21.2 mV at ff, 1.7 V,
          105 C with the passives low, and 19.3 mV at ss with the passives
          low, and 21.3 and 19.3 mV again on the benches of the release with
          the KLU solver. Same settled error as the startup margin at ss. The
          row is listed in ``signoff/pending`` under the crossed
          configuration.
   * - model_settling_agreement
     - missed at ss and ss_cold, open
     - 1. Slew rate and time constant fitted on the full-scale step at
          20 MS/s, a second time constant where it halves the fit error:
          0.245 mV at tt, 1.97 mV at ss, 2.91 mV at ss_cold and 0.188 mV at
          ff on the half- and quarter-scale steps (model bench).
       2. Five weightings of the fit, an added start delay, a purely linear
          model, one fit on all three steps, and fits on the half or the
          quarter step alone, at tt, ss and ss_cold. None came near 0.3 mV at
          ss or ss_cold, and a fit on one smaller step missed the full-scale
          step by 5 to 229 mV. The core settles its full-scale step with a
          smaller relative error than the smaller steps (ss 1.42, 1.58 and
          1.57 %, ss_cold 0.64, 1.38 and 1.30 % of the step for full, half
          and quarter scale), which no slew-limited form reproduces.
       3. The second time constant bounded so that it leaves under 0.1 mV
          at the 10 MS/s window, because the tail fitted at ss (3.6 % with
          12.3 ns) put the 10 MS/s agreement at 1.05 mV: the fit at ss keeps
          one pole, 3.33 mV on the held-out steps (the CI run in the README
          gives every corner). The steps differ in their code as well as in
          size, so a settling term that follows the DAC code is the next
          candidate.
   * - sndr_20msps (stretch)
     - missed at ss and ss_cold (CI run in the README)
     - 1. With the model's settling from the ota bench: 58.9 dB at ss.
       2. With settling fitted on the drawn core: 54.9 dB at ss and
          57.7 dB at ss_cold. The model settles the smaller steps faster
          than the core at ss and ss_cold, so these figures are likely
          high. A stretch row gates nothing.
