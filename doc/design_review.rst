.. ----------------------------------------------------------------------
.. design_review.rst   Design review findings and their coverage
.. ----------------------------------------------------------------------

=====================
rumdac Design Review
=====================

1. Findings
===========

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and who worked concrete cases through it by hand.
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
     - Not built yet: the calibration bench is listed in ``signoff/pending``
       with this rule.
