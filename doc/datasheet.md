<!-- ------------------------------------------------------------------
  datasheet.md   rumdac first pipeline stage datasheet
------------------------------------------------------------------- -->

# rumdac Datasheet

## 1. Description

rumdac is the first stage of a 10-bit, 10 MS/s pipeline ADC in SKY130 on
1.8 V devices. It has no sample-and-hold amplifier. A gate-bootstrapped
input switch feeds a 2.5-bit MDAC, and a sub-ADC of six comparators samples
the same input on the falling edge of CK1. The MDAC subtracts the decided
code and amplifies the residue by four into a 1.6 Vpp differential range for
the next stage. One bit of redundancy leaves a correction range of +-100 mV
at the input for comparator offset and aperture error.

A code k of 0 to 6 gives the residue below, where Vref is the measured
difference of the reference pins (0.8 V nominal).

    Vres = 4 Vin - (k - 3) Vref

A test mode switches one MDAC unit between the two references on alternate
conversions, so each unit's digital weight W = Vres(b) - Vres(a) can be
measured in production and used for foreground calibration.

The stage contains the blocks below. Each is a hand-written SPICE subcircuit
in `netlist/`, and the controller is synthesised from `rtl/controller.sv` to
sky130_fd_sc_hd cells.

| Block | Contents |
|---|---|
| Input switch (`bootstrap_switch`) | One booster a side driving eight NMOS switches in deep n-well, one for each unit |
| MDAC core (`mdac_core`) | Eight 50 fF MIM units and a 100 fF feedback capacitor a side, DAC switches, output reset, OTA and CMFB |
| OTA (`ota`) | Fully differential folded cascode with an NMOS input pair |
| CMFB (`cmfb`) | Two-phase switched-capacitor common-mode feedback on CK1 and CK2 |
| Sub-ADC (`subadc`) | Resistor ladder and six comparators at +-100, +-300 and +-500 mV differential |
| Controller (`controller`) | Thermometer code to unit bits, code output and test mode |

## 2. Pins

<!-- generated ports: by doc/datasheet.tcl from netlist/rumdac_stage.sp -->
The subcircuit `rumdac_stage` has the pins below, in the order of its definition.

| Pin | Direction | Meaning |
|---|---|---|
| `vinp` | Analog input | Positive input, 1.6 Vpp differential full scale about VCM |
| `vinn` | Analog input | Negative input |
| `ck1` | Clock input | Sampling clock. Its fall opens the top-plate switches (the sampling instant), and its rise advances the test phase |
| `cks` | Clock input | Input-switch clock. Its fall opens the bootstrapped switches and moves the comparator bottom plates to their taps |
| `ck2` | Clock input | Latch clock. Its rise fires the comparators, and the next stage samples the residue at its fall |
| `ck2d` | Clock input | Amplify clock. Its rise closes the DAC switches and releases the output reset |
| `vrefp` | Reference | Upper reference, VCM + 0.4 V at the source |
| `vrefn` | Reference | Lower reference, VCM - 0.4 V at the source |
| `vcm` | Reference | Residue common mode and output reset level, VDD/2 |
| `vcmi` | Reference | OTA and preamplifier input common mode |
| `ibias` | Bias input | Bias current into the stage |
| `rst_n` | Digital input | Controller reset, active low. The first conversion after release is phase a |
| `test_en` | Digital input | Test mode, active high |
| `test_sel0` | Digital input | Unit under test, bit 0 |
| `test_sel1` | Digital input | Unit under test, bit 1 |
| `test_sel2` | Digital input | Unit under test, bit 2 |
| `vresp` | Analog output | Positive residue, 1.6 Vpp differential full scale about VCM |
| `vresn` | Analog output | Negative residue |
| `code0` | Digital output | Code applied by the DAC, bit 0 (0 to 6) |
| `code1` | Digital output | Code applied by the DAC, bit 1 |
| `code2` | Digital output | Code applied by the DAC, bit 2 |
| `phase` | Digital output | Test phase, low for a and high for b |
| `vdd` | Supply | Supply, 1.7 to 1.9 V |
| `vss` | Supply | Ground |
<!-- end generated ports -->

## 3. Timing

The MDAC and the comparators sample together when CK1 falls. The input
switches open when CKS falls, and the comparator bottom plates move to their
ladder taps. The latches fire when CK2 rises. The controller's unit bits must
settle before CK2D rises, which closes the DAC switches and releases the OTA
output reset. The next stage samples the residue when CK2 falls, and CK2D
falls after it, so the reset returns only once that sample is taken. The
bench clocks reach the pins through 50 ohm with 200 ps edges, and times are
taken at their 50 % points.

<!-- generated timing: by doc/datasheet.tcl from bench/timing_10m.sp, bench/timing_20m.sp -->
The edges below are those of the benches, in ns from the start of each conversion.

| Edge | 10 MS/s (ns) | 20 MS/s (ns) |
|---|---|---|
| Period | 100.0 | 50.0 |
| CK1 rise / fall | 0.0 / 45.0 | 0.0 / 21.0 |
| CKS rise / fall | 0.0 / 45.5 | 0.0 / 21.5 |
| CK2 rise / fall | 48.0 / 97.0 | 24.0 / 47.0 |
| CK2D rise / fall | 51.5 / 98.0 | 27.5 / 48.0 |
| CKS fall to CK2 rise (preamplifier) | 2.5 | 2.5 |
| CK2 rise to CK2D rise | 3.5 | 3.5 |
| CK2D rise to CK2 fall (amplify) | 45.5 | 19.5 |
| CK2 fall to CK2D fall | 1.0 | 1.0 |
<!-- end generated timing -->

## 4. Operating Conditions

The stage is specified under the conditions below. Every reference reaches
its pin through 25 ohm with 10 pF of decoupling.

| Quantity | Value |
|---|---|
| Supply (VDD) | 1.7 to 1.9 V |
| Temperature | -40 to 105 C |
| Residue and input common mode (VCM) | VDD/2 |
| References (VREFP, VREFN) | VCM + 0.4 V and VCM - 0.4 V at the source |
| OTA and preamplifier input common mode (VCMI) | 1.1 V |
| Bias current (IBIAS) | 10 uA into the stage |
| Full scale | 1.6 Vpp differential at the input and at the residue |
| Input source | 50 ohm a side |
| Load | Next-stage sampler of 200 fF a side on VRESP and VRESN, clocked by CK2 |

<!-- generated corners: by doc/datasheet.tcl from signoff/rumdac.limits.toml -->
Every row of the specification is judged at the corners below unless it names its own.

| Corner | Process | VDD (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| ss | ss | 1.7 | 105 | high R, high C |
| ss_cold | ss | 1.7 | -40 | high R, high C |
| ff | ff | 1.9 | -40 | low R, low C |
<!-- end generated corners -->

## 5. Specification

A stage bench that reaches the MDAC core simulates the core's extracted
netlist (Magic, capacitance only). The ota bench runs the OTA and CMFB on the
schematic, with the core's own switch devices around them. Rows marked
stretch gate nothing.

<!-- generated spec: by doc/datasheet.tcl from /tmp/datasheet_part/core/spec/table.md, /tmp/datasheet_part/core/spec/values.csv, /tmp/datasheet_part/ota/spec/table.md, /tmp/datasheet_part/ota/spec/values.csv, /tmp/datasheet_part/ota3/spec/table.md, /tmp/datasheet_part/ota3/spec/values.csv, /tmp/datasheet_part/power/spec/table.md, /tmp/datasheet_part/power/spec/values.csv, /tmp/datasheet_part/settle/spec/table.md, /tmp/datasheet_part/settle/spec/values.csv, /tmp/datasheet_part/sfdr/spec/table.md, /tmp/datasheet_part/sfdr/spec/values.csv, /tmp/datasheet_part/weights/spec/table.md, /tmp/datasheet_part/weights/spec/values.csv, signoff/mdac_core.toml, signoff/rumdac.toml -->
The table below gives every row of the specification and the project's own rows, with the worst figure over the corners and samples of each row. The margin is the distance from the nearest limit. The source is read from the netlist that each bench simulated.

| Row | Limit | Worst | Corner | Margin | Source | Status |
|---|---|---|---|---|---|---|
| Differential residue error after a full-scale step at 10 MS/s, against the same stage with a 1 us amplify phase (transistors, extracted MDAC core once drawn) (`settle.error_mv`) | at most 0.8 mV | 0.0799 mV | tt | 0.7201 mV | extracted | met |
| Lowest OTA DC gain over the full 1.6 Vpp differential residue swing (transistor schematic) (`ota.gain_min_db`) | at least 60 dB | 62.119 dB | ss | 2.119 dB | schematic | met |
| Differential loop phase margin at the stage feedback factor with its real loads (transistor schematic) (`ota.pm_deg`) | at least 60 deg | 83.046 deg | ff | 23.05 deg | schematic | met |
| Worst input-referred comparator offset before trim plus aperture error at a 4.9 MHz full-scale input, fixed-seed mismatch (transistor schematic) (`subadc.decision_error_mv`) | at most 60 mV |  |  |  |  | not run |
| Held-sample SFDR with a 1.6 Vpp differential input at 4.9 MHz (transistor schematic) (`sfdr.sfdr_dbc`) | at least 64 dBc | 85.718 dBc | tt | 21.72 dBc | extracted | met |
| Worst relative error of a capacitor pair's test-mode weight fraction against its capacitance fraction (transistors, extracted MDAC core once drawn) (`weights.ratio_error_pct`) | at most 0.2 % | 0.0064078 % | tt | 0.1936 % | extracted | met |
| Worst INL magnitude at 10 bits after calibration with test-mode weights from a mismatched transistor run (model) (`calib.inl_cal_lsb`) | at most 1 LSB |  |  |  |  | not run |
| Worst INL magnitude at 10 bits with nominal weights, reported without a limit (model) (`calib.inl_uncal_lsb`) | none |  |  |  |  | not run, stretch |
| Supply power at 10 MS/s with the references excluded (transistor schematic) (`power.power_mw`) | at most 3 mW | 1.0325 mW | tt | 1.967 mW | extracted | met |
| Differential residue error after a full-scale step at 20 MS/s, against the same stage with a 1 us amplify phase (transistors, extracted MDAC core once drawn) (`settle20.error_mv`) | at most 0.8 mV |  |  |  |  | not run, stretch |
| SNDR at 20 MS/s with the ideal 9-bit back end (model) (`model.sndr_20msps_db`) | at least 58 dB |  |  |  |  | not run, stretch |
| Worst residue error against 4\*Vin - m\*Vref for the code chosen, over 64 conversions of a 1.6 Vpp sine (transistor schematic) (`typ.residue_error_mv`) | at most 8 mV |  |  |  |  | not run |
| Worst residue error against 4\*Vin - m\*Vref for the code chosen, over 16 conversions across full scale (transistor schematic) (`stage.residue_error_mv`) | at most 8 mV |  |  |  |  | not run |
| Common-mode feedback loop phase margin in the amplify phase (transistor schematic) (`ota.cm_pm_deg`) | at least 45 deg | 61.825 deg | ss_cold | 16.82 deg | schematic | met |
| OTA output common mode against VCM at the end of the fifth amplify phase after a 1 us supply ramp (transistor schematic) (`startup.cm_error_mv`) | at most 20 mV |  |  |  |  | not run |
| Worst residue difference between the model and the transistor schematic at 16 DC inputs, each 20 mV or more from any threshold (`model.residue_error_mv`) | at most 1 mV |  |  |  |  | not run |
| Failed checks of the controller self-checking bench around the model (RTL) (`logic.failures`) | at most 0 |  |  |  |  | not run |
| Controller outputs unknown after reset in Icarus (RTL) (`logic.unknown_outputs`) | at most 0 |  |  |  |  | not run |
| Controller violations left after detailed routing (routed layout) (`flow.route_violations`) | at most 0 |  |  |  |  | not run |
| Controller worst setup slack of the slow and fast corners with a 5% derate (routed layout) (`flow.setup_slack_ns`) | at least 0 ns |  |  |  |  | not run |
| Controller worst hold slack of the slow and fast corners with a 5% derate (routed layout) (`flow.hold_slack_ns`) | at least 0 ns |  |  |  |  | not run |
| Worst forward bias of any input-switch junction over full-scale conversions (transistor schematic) (`stage.junction_bias_v`) | at most 0.3 V |  |  |  |  | not run |
| Time from the last unit bit settling to CK2D rise (transistor schematic) (`stage.d_margin_ns`) | at least 1 ns |  |  |  |  | not run |
| Differential residue error of the drawn MDAC core after a full-scale step at 10 MS/s, against the same core with a 1 us amplify phase (extracted) (`core.error_mv`) | at most 0.8 mV | 0.0799 mV | tt | 0.7201 mV | extracted | met |

The rows measured at more than one corner read as below at each corner (the worst sample where a row has samples).

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| `ota.gain_min_db` (dB) | 66.76 | 62.12 | 66.72 | 67.99 |
| `ota.pm_deg` (deg) | 85.11 | 87 | 94.97 | 83.05 |
| `ota.cm_pm_deg` (deg) | 81.12 | 74.42 | 61.82 | 84.79 |
<!-- end generated spec -->

## 6. Power

The power of the stage is taken from the VDD pin alone. The references, VCM,
VCMI, the clocks and the input come from their own sources.

<!-- generated power: by doc/datasheet.tcl from /tmp/datasheet_part/power/spec/power/tt/run.log, /tmp/datasheet_part/ota/spec/ota/tt/run.log, /tmp/datasheet_part/ota3/spec/ota/ss/run.log, /tmp/datasheet_part/ota3/spec/ota/ss_cold/run.log, /tmp/datasheet_part/ota3/spec/ota/ff/run.log -->
The whole stage draws 1.033 mW from VDD at 10 MS/s and tt, the references, VCM and VCMI excluded (extracted core, `signoff sim signoff/rumdac.toml power` in /tmp/datasheet_part/power, spec/values.csv of 2026-12-20 14:56 UTC, a bench run, not a sign-off, datasheet generated at commit f505c2e + uncommitted changes).

The OTA and CMFB alone draw the power below in the ota bench's settled transient (schematic, `signoff sim signoff/rumdac.toml ota` in /tmp/datasheet_part/ota, spec/values.csv of 2026-12-20 14:31 UTC, a bench run, not a sign-off, datasheet generated at commit f505c2e + uncommitted changes; `signoff sim signoff/rumdac.toml ota` in /tmp/datasheet_part/ota3, spec/values.csv of 2026-12-20 14:50 UTC, a bench run, not a sign-off, datasheet generated at commit f505c2e + uncommitted changes).

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| OTA and CMFB (mW) | 0.4941 | 0.4669 | 0.4681 | 0.5206 |
<!-- end generated power -->

## 7. Test Mode

In test mode the controller ignores the comparators. The four units after
the unit under test (counted cyclically) are high and the three before it are
low, and the unit under test follows the test phase. The phase toggles at
each CK1 rise and starts at a after `rst_n` is released. The input is held
at +100 mV differential, so the residues of the two phases lie at about
+0.4 V and -0.4 V. The pins are set as below.

| Pin | Setting |
|---|---|
| `test_en` | High |
| `test_sel2`, `test_sel1`, `test_sel0` | Number of the unit under test, 0 to 7 |
| `rst_n` | Low, then high before the first conversion |
| `phase` | Read back with each conversion, low for a and high for b |

The weight of a unit is the difference of the residues of one pair of
conversions.

    W = Vres(b) - Vres(a)

`make testmode CAP=3` runs the weights bench on the whole stage at tt and
prints the weight of unit 3 and its fraction of all weights. The bench reads
each unit's capacitance from the same netlist, and the specification holds
every weight fraction within 0.2 % of its capacitance fraction.

<!-- generated weights: by doc/datasheet.tcl from /tmp/datasheet_part/weights/spec/weights/tt/weights/weights.dat -->
The weights of one run of the weights bench at tt are listed below (extracted core, `signoff sim signoff/rumdac.toml weights` in /tmp/datasheet_part/weights, spec/values.csv of 2026-12-20 15:04 UTC, a bench run, not a sign-off, datasheet generated at commit f505c2e + uncommitted changes). The worst relative error of a weight fraction against its capacitance fraction is 0.0064 %.

| Unit | Vres(a) (mV) | Vres(b) (mV) | W (mV) | Weight fraction | Capacitance fraction |
|---|---|---|---|---|---|
| 0 | 397.56 | -394.21 | -791.772 | 0.124998 | 0.125003 |
| 1 | 397.66 | -394.17 | -791.833 | 0.125007 | 0.125003 |
| 2 | 397.52 | -394.15 | -791.676 | 0.124983 | 0.124977 |
| 3 | 397.58 | -394.40 | -791.978 | 0.125030 | 0.125025 |
| 4 | 397.40 | -394.24 | -791.646 | 0.124978 | 0.124980 |
| 5 | 397.33 | -394.46 | -791.789 | 0.125000 | 0.124998 |
| 6 | 397.49 | -394.27 | -791.754 | 0.124995 | 0.124998 |
| 7 | 397.44 | -394.41 | -791.843 | 0.125009 | 0.125017 |
<!-- end generated weights -->

## 8. Calibration

The digital output D combines the stage's unit bits d0 to d7 with the code B
of an ideal 9-bit back end, which converts the residue over 1.6 Vpp.

    D = B + w0 d0 + w1 d1 + ... + w7 d7

The unit weights wi are in LSB of the back end. Nominal weights are all equal
to Vref over the back end's LSB. Calibrated weights are the measured -Wi over
the back end's LSB, so each unit's own capacitor error is removed. INL is
given in LSB of 10 bits over the 1.6 Vpp input.

<!-- generated calibration: by doc/datasheet.tcl from build/model/figures_tt.txt -->
Not run: build/model/figures_tt.txt does not exist.
<!-- end generated calibration -->

## 9. Model Parameters

The real-number model in `model/` takes its parameters from block
simulations at the same corner, and is compared with the transistor stage at
16 DC inputs, each at least 20 mV from any threshold.

<!-- generated parameters: by doc/datasheet.tcl from build/model/parameters_tt.txt, build/model/parameters_ss.txt, build/model/parameters_ss_cold.txt, build/model/parameters_ff.txt -->
Not run: no build/model/parameters_CORNER.txt exists.
<!-- end generated parameters -->

## 10. Characteristic Curves

### 10.1 Residue Transfer Curve

<!-- generated fig_residue: by doc/datasheet.tcl from build/model/residue_tt.dat -->
Not run: build/model/residue_tt.dat does not exist.
<!-- end generated fig_residue -->

### 10.2 Residue Settling

<!-- generated fig_settling: by doc/datasheet.tcl from /tmp/datasheet_part/settle/spec/settle/tt/settle_wave0, /tmp/datasheet_part/settle/spec/settle/tt/settle_wave1 -->
![Residue settling](residue_settling.png)

Figure 1. Differential residue of conversions 5 (to -FS), 6 (to +FS) and 7 (to -FS) of the settle bench at tt, from CK2 rise. Conversions 5 and 7 take the same step from the output reset. CK2D rises 3.5 ns later (bench/timing_10m.sp), and the next stage samples at CK2 fall. The lower panel gives the output's distance from the reference run's output, whose amplify phase lasts 1 us. At 0.2 ns before CK2 falls the worst is 0.102 mV (`error_late_mv`). Source: extracted core, `signoff sim signoff/rumdac.toml settle` in /tmp/datasheet_part/settle, spec/values.csv of 2026-12-20 14:36 UTC, a bench run, not a sign-off, datasheet generated at commit f505c2e + uncommitted changes.
<!-- end generated fig_settling -->

### 10.3 OTA Loop Gain

<!-- generated fig_loop: by doc/datasheet.tcl from /tmp/datasheet_part/ota/spec/ota/tt/loopdm.txt, /tmp/datasheet_part/ota3/spec/ota/ss/loopdm.txt, /tmp/datasheet_part/ota3/spec/ota/ss_cold/loopdm.txt, /tmp/datasheet_part/ota3/spec/ota/ff/loopdm.txt -->
![OTA loop gain and phase](ota_loop_gain.png)

Figure 2. Differential loop gain of the OTA at the stage's feedback factor with its real loads, by Middlebrook's injection, at tt, ss, ss_cold, ff. The phase margin is 180 degrees plus the phase where the gain crosses 0 dB. Source: schematic OTA and CMFB with the core's switch devices, `signoff sim signoff/rumdac.toml ota` in /tmp/datasheet_part/ota, spec/values.csv of 2026-12-20 14:31 UTC, a bench run, not a sign-off, datasheet generated at commit f505c2e + uncommitted changes; `signoff sim signoff/rumdac.toml ota` in /tmp/datasheet_part/ota3, spec/values.csv of 2026-12-20 14:50 UTC, a bench run, not a sign-off, datasheet generated at commit f505c2e + uncommitted changes.
<!-- end generated fig_loop -->

### 10.4 INL Before and After Calibration

<!-- generated fig_inl: by doc/datasheet.tcl from build/model/inl_tt.dat -->
Not run: build/model/inl_tt.dat does not exist.
<!-- end generated fig_inl -->

### 10.5 Held-Sample Spectrum

<!-- generated fig_held: by doc/datasheet.tcl from /tmp/datasheet_part/sfdr/spec/sfdr/tt/sfdr.dat -->
![Held-sample spectrum](held_spectrum.png)

Figure 3. Spectrum of 100 held samples (the summing-node charge frozen at CK1 fall) of a 1.6 Vpp sine with 49 cycles in the record, at 10 MS/s and tt, with no window. The SFDR is 85.72 dBc. Source: extracted core, `signoff sim signoff/rumdac.toml sfdr` in /tmp/datasheet_part/sfdr, spec/values.csv of 2026-12-20 14:47 UTC, a bench run, not a sign-off, datasheet generated at commit f505c2e + uncommitted changes.
<!-- end generated fig_held -->

### 10.6 Model Spectrum at 20 MS/s

<!-- generated fig_model20: by doc/datasheet.tcl from build/model/spectrum_20msps_tt.dat -->
Not run: build/model/spectrum_20msps_tt.dat does not exist.
<!-- end generated fig_model20 -->

### 10.7 Drawn MDAC Core

<!-- generated fig_core: by doc/datasheet.tcl from doc/mdac_core.png -->
![Drawn MDAC core](mdac_core.png)

Figure 4. The MDAC core as `make layout` draws it with Magic (layout/mdac.tcl), plotted with KLayout. No corner applies. Source: drawn layout, doc/mdac_core.png of 2026-12-20 14:27 UTC, datasheet generated at commit f505c2e + uncommitted changes.
<!-- end generated fig_core -->

## 11. Sources

`make datasheet` rewrites the parts of this datasheet between its generated
markers and the plots in `doc/`, from the results that `make check` and
`make model` leave in `build/`. Other folders can be named with
`SIGNOFF_DIR`, `CORE_DIR` and `MODEL_DIR`. A figure whose results do not
exist is written as not run.

<!-- generated runs: by doc/datasheet.tcl from report.json and spec/values.csv of each folder -->
The generated parts of this datasheet were read from the results below, at commit f505c2e + uncommitted changes.

| Configuration | Folder | Run | Date | Verdict |
|---|---|---|---|---|
| signoff/rumdac.toml | /tmp/datasheet_part/ota | `signoff sim signoff/rumdac.toml ota` | spec/values.csv of 2026-12-20 14:31 UTC | a bench run, not a sign-off |
| signoff/rumdac.toml | /tmp/datasheet_part/ota3 | `signoff sim signoff/rumdac.toml ota` | spec/values.csv of 2026-12-20 14:50 UTC | a bench run, not a sign-off |
| signoff/rumdac.toml | /tmp/datasheet_part/settle | `signoff sim signoff/rumdac.toml settle` | spec/values.csv of 2026-12-20 14:36 UTC | a bench run, not a sign-off |
| signoff/rumdac.toml | /tmp/datasheet_part/sfdr | `signoff sim signoff/rumdac.toml sfdr` | spec/values.csv of 2026-12-20 14:47 UTC | a bench run, not a sign-off |
| signoff/rumdac.toml | /tmp/datasheet_part/power | `signoff sim signoff/rumdac.toml power` | spec/values.csv of 2026-12-20 14:56 UTC | a bench run, not a sign-off |
| signoff/rumdac.toml | /tmp/datasheet_part/weights | `signoff sim signoff/rumdac.toml weights` | spec/values.csv of 2026-12-20 15:04 UTC | a bench run, not a sign-off |
| signoff/mdac_core.toml | /tmp/datasheet_part/core | `signoff sim signoff/mdac_core.toml core` | spec/values.csv of 2026-12-20 15:00 UTC | a bench run, not a sign-off |
| make model | build/model | not run |  |  |
<!-- end generated runs -->
