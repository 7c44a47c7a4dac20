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

Every row is judged by `signoff run` on the two configurations in
`signoff/`, and only SIGNOFF PASS is signed off. The sign-off tool labels a
row schematic when its bench reaches any block with no layout. Every stage
bench reaches the undrawn input switch, sub-ADC or controller, so the stage
rows read schematic, while the MDAC core in them is simulated from its
extracted netlist (Magic, capacitance only). The ota bench runs the OTA and
CMFB on the schematic, with the core's own switch devices around them, and
the model and calib rows come from the real-number model. Rows marked
stretch gate nothing.

### 5.1 Stage

<!-- generated spec: by doc/datasheet.tcl from build/signoff/rumdac/spec/table.md, build/signoff/rumdac/spec/values.csv -->
The sign-off tool's own table (`signoff run signoff/rumdac.toml` in build/signoff/rumdac, report.json of 2026-12-21 01:53 UTC, SIGNOFF OPEN, datasheet generated at commit e268fc5 + uncommitted changes) is given below as it wrote it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential residue error after a full-scale step at 10 MS/s, against the same stage with a 1 us amplify phase (transistors, extracted MDAC core once drawn) | at most 0.8 | 0.1457 | mV | ss | 0.0194 | 0.1457 | met on the schematic |
| Lowest OTA DC gain over the full 1.6 Vpp differential residue swing (transistor schematic) | at least 60 | 62.119 | dB | ss | 62.119 | 67.987 | met on the schematic |
| Differential loop phase margin at the stage feedback factor with its real loads (transistor schematic) | at least 60 | 83.046 | deg | ff | 83.046 | 94.972 | met on the schematic |
| Worst input-referred comparator offset before trim plus aperture error at a 4.9 MHz full-scale input, fixed-seed mismatch (transistor schematic) | at most 60 | 27.998 | mV | ff sample 3 | 17.005 | 27.998 | met on the schematic |
| Held-sample SFDR with a 1.6 Vpp differential input at 4.9 MHz (transistor schematic) | at least 64 | 75.469 | dBc | ss_cold | 75.469 | 91.004 | met on the schematic |
| Worst relative error of a capacitor pair's test-mode weight fraction against its capacitance fraction (transistors, extracted MDAC core once drawn) | at most 0.2 | 0.0064078 | % | tt | 0.0064078 | 0.0064078 | met on the schematic |
| Worst INL magnitude at 10 bits after calibration with test-mode weights from a mismatched transistor run (model) | at most 1 | 0.44281 | LSB | ss sample 2 | 0.36275 | 0.44281 | met on the schematic |
| Worst INL magnitude at 10 bits with nominal weights, reported without a limit (model) | no limit | 0.28187 | LSB | ss sample 1 | 0.26657 | 0.41358 | measured on the schematic (stretch) |
| Supply power at 10 MS/s with the references excluded (transistor schematic) | at most 3 | 1.0326 | mW | tt | 1.0326 | 1.0326 | met on the schematic |
| Differential residue error after a full-scale step at 20 MS/s, against the same stage with a 1 us amplify phase (transistors, extracted MDAC core once drawn) | at most 0.8 | 10.791 | mV | ss | 0.7571 | 10.791 | missed on the schematic (stretch) |
| SNDR at 20 MS/s with the ideal 9-bit back end (model) | at least 58 | 56.837 | dB | ss | 56.837 | 60.058 | missed on the schematic (stretch) |
| Worst residue error against 4*Vin - m*Vref for the code chosen, over 64 conversions of a 1.6 Vpp sine (transistor schematic) | at most 8 | 5.645 | mV | tt | 5.645 | 5.645 | met on the schematic |
| Worst residue error against 4*Vin - m*Vref for the code chosen, over 16 conversions across full scale (transistor schematic) | at most 8 | 3.982 | mV | ss | 1.561 | 3.982 | met on the schematic |
| Common-mode feedback loop phase margin in the amplify phase (transistor schematic) | at least 45 | 61.825 | deg | ss_cold | 61.825 | 84.794 | met on the schematic |
| OTA output common mode against VCM at the end of the fifth amplify phase after a 1 us supply ramp (transistor schematic) | at most 20 | 19.924 | mV | ss | 5.6469 | 19.924 | met on the schematic |
| Worst residue difference between the model and the transistor schematic at 16 DC inputs, each 20 mV or more from any threshold | at most 1 | 0.36166 | mV | ss_cold | 0.04639 | 0.36166 | met on the schematic |
| Failed checks of the controller self-checking bench around the model (RTL) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller outputs unknown after reset in Icarus (RTL) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller violations left after detailed routing (routed layout) | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller worst setup slack of the slow and fast corners with a 5% derate (routed layout) | at least 0 | 0.22 | ns | tt | 0.22 | 0.22 | met |
| Controller worst hold slack of the slow and fast corners with a 5% derate (routed layout) | at least 0 | 0.349 | ns | tt | 0.349 | 0.349 | met |
| Worst forward bias of any input-switch junction over full-scale conversions (transistor schematic) | at most 0.3 | 0.012671 | V | tt | 0.0036843 | 0.012671 | met on the schematic |
| Time from the last unit-bit edge to CK2D rise, negative for a bit that settles after CK2D (transistors, extracted MDAC core) | at least 1 | 2.438 | ns | ss_cold | 2.438 | 2.961 | met on the schematic |
| Codes that the calibrated 10-bit output skips between the lowest and highest codes reached (model) | at most 0 | 0 |  | ss sample 1 | 0 | 0 | met on the schematic |
| Codes that the calibrated 10-bit output leaves unreached at the worse end of the range (model) | at most 8 | 1 |  | ss sample 1 | 1 | 1 | met on the schematic |
| Worst residue difference between the model and the drawn core at the end of the 20 MS/s amplify window, over a half-scale and a quarter-scale step that the model's settling fit does not use (model, extracted MDAC core) | at most 0.3 | 3.3331 | mV | ss | 0.192 | 3.3331 | missed on the schematic |

The figures behind that table, one a corner and sample, are those of its spec/values.csv.

| Row | Where | Value | Unit | Netlist |
|---|---|---|---|---|
| `settling` | tt | 0.0804 | mV | schematic |
| `settling` | ss | 0.1457 | mV | schematic |
| `settling` | ss_cold | 0.0194 | mV | schematic |
| `settling` | ff | 0.0932 | mV | schematic |
| `ota_gain` | tt | 66.755323601 | dB | schematic |
| `ota_gain` | ss | 62.119247209 | dB | schematic |
| `ota_gain` | ss_cold | 66.718896127 | dB | schematic |
| `ota_gain` | ff | 67.987087393 | dB | schematic |
| `ota_phase_margin` | tt | 85.10753 | deg | schematic |
| `ota_phase_margin` | ss | 87.00402 | deg | schematic |
| `ota_phase_margin` | ss_cold | 94.972 | deg | schematic |
| `ota_phase_margin` | ff | 83.04593 | deg | schematic |
| `decision_error` | ss sample 1 | 23.9455 | mV | schematic |
| `decision_error` | ss sample 2 | 18.7844 | mV | schematic |
| `decision_error` | ss sample 3 | 22.9312 | mV | schematic |
| `decision_error` | ss sample 4 | 22.9484 | mV | schematic |
| `decision_error` | ss sample 5 | 23.9074 | mV | schematic |
| `decision_error` | ss sample 6 | 22.9944 | mV | schematic |
| `decision_error` | ss sample 7 | 22.9992 | mV | schematic |
| `decision_error` | ss sample 8 | 22.9196 | mV | schematic |
| `decision_error` | ss sample 9 | 17.0052 | mV | schematic |
| `decision_error` | ss sample 10 | 19.0043 | mV | schematic |
| `decision_error` | ff sample 1 | 20.0025 | mV | schematic |
| `decision_error` | ff sample 2 | 19.8741 | mV | schematic |
| `decision_error` | ff sample 3 | 27.9983 | mV | schematic |
| `decision_error` | ff sample 4 | 25.2484 | mV | schematic |
| `decision_error` | ff sample 5 | 21.9608 | mV | schematic |
| `decision_error` | ff sample 6 | 27.8492 | mV | schematic |
| `decision_error` | ff sample 7 | 22.0668 | mV | schematic |
| `decision_error` | ff sample 8 | 23.9093 | mV | schematic |
| `decision_error` | ff sample 9 | 21.0794 | mV | schematic |
| `decision_error` | ff sample 10 | 20.0532 | mV | schematic |
| `sfdr` | tt | 85.718 | dBc | schematic |
| `sfdr` | ss | 80.501 | dBc | schematic |
| `sfdr` | ss_cold | 75.469 | dBc | schematic |
| `sfdr` | ff | 91.004 | dBc | schematic |
| `weight_ratio` | tt | 0.00640778 | % | schematic |
| `inl_calibrated` | ss sample 1 | 0.362749 | LSB | schematic |
| `inl_calibrated` | ss sample 2 | 0.442807 | LSB | schematic |
| `inl_calibrated` | ss sample 3 | 0.421769 | LSB | schematic |
| `inl_uncalibrated` | ss sample 1 | 0.28187 | LSB | schematic |
| `inl_uncalibrated` | ss sample 2 | 0.266574 | LSB | schematic |
| `inl_uncalibrated` | ss sample 3 | 0.41358 | LSB | schematic |
| `power` | tt | 1.03261 | mW | schematic |
| `settling_20msps` | tt | 2.0801 | mV | schematic |
| `settling_20msps` | ss | 10.7906 | mV | schematic |
| `settling_20msps` | ss_cold | 6.0237 | mV | schematic |
| `settling_20msps` | ff | 0.7571 | mV | schematic |
| `sndr_20msps` | tt | 59.2488 | dB | schematic |
| `sndr_20msps` | ss | 56.8374 | dB | schematic |
| `sndr_20msps` | ss_cold | 57.6805 | dB | schematic |
| `sndr_20msps` | ff | 60.0579 | dB | schematic |
| `function_typical` | tt | 5.645 | mV | schematic |
| `function_corners` | tt | 3.089 | mV | schematic |
| `function_corners` | ss | 3.982 | mV | schematic |
| `function_corners` | ss_cold | 3.252 | mV | schematic |
| `function_corners` | ff | 1.561 | mV | schematic |
| `cmfb_phase_margin` | tt | 81.11513 | deg | schematic |
| `cmfb_phase_margin` | ss | 74.4211 | deg | schematic |
| `cmfb_phase_margin` | ss_cold | 61.8249 | deg | schematic |
| `cmfb_phase_margin` | ff | 84.79392 | deg | schematic |
| `startup` | tt | 18.7767 | mV | schematic |
| `startup` | ss | 19.9238 | mV | schematic |
| `startup` | ss_cold | 5.6469 | mV | schematic |
| `startup` | ff | 14.0358 | mV | schematic |
| `model_agreement` | tt | 0.0463901 | mV | schematic |
| `model_agreement` | ss | 0.102224 | mV | schematic |
| `model_agreement` | ss_cold | 0.361661 | mV | schematic |
| `model_agreement` | ff | 0.0875336 | mV | schematic |
| `logic_bench` | tt | 0.0 |  | configured |
| `logic_reset` | tt | 0.0 |  | configured |
| `flow_violations` | tt | 0.0 |  | configured |
| `flow_setup_slack` | tt | 0.22 | ns | configured |
| `flow_hold_slack` | tt | 0.349 | ns | configured |
| `switch_junction_bias` | tt | 0.0126708 | V | schematic |
| `switch_junction_bias` | ss | 0.00368433 | V | schematic |
| `switch_junction_bias` | ss_cold | 0.00893969 | V | schematic |
| `switch_junction_bias` | ff | 0.0114341 | V | schematic |
| `dac_setup_margin` | tt | 2.771 | ns | schematic |
| `dac_setup_margin` | ss | 2.491 | ns | schematic |
| `dac_setup_margin` | ss_cold | 2.438 | ns | schematic |
| `dac_setup_margin` | ff | 2.961 | ns | schematic |
| `calibrated_missing_codes` | ss sample 1 | 0.0 |  | schematic |
| `calibrated_missing_codes` | ss sample 2 | 0.0 |  | schematic |
| `calibrated_missing_codes` | ss sample 3 | 0.0 |  | schematic |
| `calibrated_end_codes_lost` | ss sample 1 | 1.0 |  | schematic |
| `calibrated_end_codes_lost` | ss sample 2 | 1.0 |  | schematic |
| `calibrated_end_codes_lost` | ss sample 3 | 1.0 |  | schematic |
| `model_settling_agreement` | tt | 0.244825 | mV | schematic |
| `model_settling_agreement` | ss | 3.33311 | mV | schematic |
| `model_settling_agreement` | ss_cold | 2.94257 | mV | schematic |
| `model_settling_agreement` | ff | 0.192001 | mV | schematic |
<!-- end generated spec -->

### 5.2 Drawn MDAC Core

The core's own configuration (`signoff/mdac_core.toml`) adds DRC, LVS and
extraction of the drawn core to its settling row.

<!-- generated spec_core: by doc/datasheet.tcl from build/signoff/mdac_core/spec/table.md, build/signoff/mdac_core/spec/values.csv -->
The sign-off tool's own table (`signoff run signoff/mdac_core.toml` in build/signoff/mdac_core, report.json of 2026-12-21 01:53 UTC, SIGNOFF PASS, datasheet generated at commit e268fc5 + uncommitted changes) is given below as it wrote it.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential residue error of the drawn MDAC core after a full-scale step at 10 MS/s, against the same core with a 1 us amplify phase (extracted) | at most 0.8 | 0.1457 | mV | ss | 0.0194 | 0.1457 | met |

The figures behind that table, one a corner and sample, are those of its spec/values.csv.

| Row | Where | Value | Unit | Netlist |
|---|---|---|---|---|
| `settling` | tt | 0.0804 | mV | layout |
| `settling` | ss | 0.1457 | mV | layout |
| `settling` | ss_cold | 0.0194 | mV | layout |
| `settling` | ff | 0.0932 | mV | layout |
<!-- end generated spec_core -->

## 6. Power

The power of the stage is taken from the VDD pin alone. The references, VCM,
VCMI, the clocks and the input come from their own sources.

<!-- generated power: by doc/datasheet.tcl from build/signoff/rumdac/spec/power/tt/run.log, build/signoff/rumdac/spec/ota/*/run.log -->
The whole stage draws 1.033 mW from VDD at 10 MS/s and tt, the references, VCM and VCMI excluded (extracted core, `signoff run signoff/rumdac.toml` in build/signoff/rumdac, report.json of 2026-12-21 01:53 UTC, SIGNOFF OPEN, datasheet generated at commit e268fc5 + uncommitted changes).

The OTA and CMFB alone draw the power below in the ota bench's settled transient (schematic).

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

<!-- generated weights: by doc/datasheet.tcl from build/signoff/rumdac/spec/weights/tt/weights/weights.dat -->
The weights of one run of the weights bench at tt are listed below (extracted core, `signoff run signoff/rumdac.toml` in build/signoff/rumdac, report.json of 2026-12-21 01:53 UTC, SIGNOFF OPEN, datasheet generated at commit e268fc5 + uncommitted changes).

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

The unit weights wi are in LSB of the back end (Vref/256 of residue), and
a constant sets the code of zero input. Nominal weights are all equal to
Vref over the back end's LSB. Calibrated weights are the measured
Vres(a) - Vres(b) of each unit over the back end's LSB, so each unit's own
capacitor error is removed. The 10-bit output is D halved and offset to
mid-scale. It is not rescaled, so a calibrated output keeps the stage's gain
error and may stop a few codes short of 0 and 1023. INL is given in LSB of
10 bits over the 1.6 Vpp input, over the codes reached. Codes missing inside
that range and codes lost at each end are rows of their own.

The calib bench measures the weights of one mismatch sample in test mode at
ss, on the stage's input switches, core and controller (the comparators do
nothing in test mode), and reads them on the OTA's outputs, where the
model's back end reads the residue. The model is built from block runs of
the same sample, as the model bench builds it, and converts a ramp of 16
points a code.

The back end resolves half a 10-bit LSB, and fractional weights place each
sub-ADC segment at its own offset on that grid. The drawn units match within
about 0.1 %, below that grid, so on the sign-off samples the calibrated INL
is no better than the uncalibrated one, and the measured weights agree with
the model's own within 0.016 %. With one unit 1 % large, calibration brings
the INL from 0.697 to 0.252 LSB on the extracted core at ss (`make
calplant`).

## 9. Model Parameters

The real-number model in `model/` takes its parameters from block
simulations at the same corner, and is compared with the transistor stage at
16 DC inputs, each at least 20 mV from any threshold and 50 mV or more from
every input that its fit uses. The residue follows from charge balance on
the summing nodes.

    Vres = Voff + sum gi (Vin + e(Vin) - si Vref) - eOTA(Vres) / beta

Here gi is unit i's Cs/Cf (the mean of both sides), si is +1 for a high unit
and -1 for a low one, e(Vin) is the sampled-input error and eOTA(V) the
OTA's input error at output V. The residue then settles from its reset
value over the amplify window: a fraction `tail` of the step settles with
`tail_tau`, and the rest slews at `slew` and then settles with `tau`. The
parameters and the block run behind each are listed below.

| Parameter | Meaning | Block run |
|---|---|---|
| `cs_p0`..`cs_n7`, `cf_p`, `cf_n` | Unit and feedback capacitances with their wiring coupling | Read from the stage run's loaded deck, each MIM found by its nets |
| `ota_e1`, `ota_e2`, `ota_e3` | OTA input error eOTA(V) = e1 V + e2 V^2 + e3 V^3 over the swing | ota bench, DC sweep |
| `slew`, `tau`, `tail`, `tail_tau` | Differential slew rate, main time constant, and the fraction and time constant of a slower tail | Input switches, core and sub-ADC at 20 MS/s, fitted on a full-scale step and judged on a half- and a quarter-scale step. A tail is kept where it halves the fit error and leaves under 0.1 mV at the 10 MS/s window |
| `residue_offset`, `beta` | Residue offset and feedback factor | Input switches, core and sub-ADC with bench-set unit bits, three codes at zero input |
| `input_point0`..`6`, `input_error0`..`6` | Sampled-input error e(Vin), linear between the points | The same block run, six inputs with small residues |
| `comp_offset0`..`5` | Comparator offsets, input-referred | subadc bench's bisection with three halvings, so each is the centre of a 16 mV bin (+-8 mV). Seven halvings at tt read +5.5, +4.5, +2.5, -2.5, -4.5 and -5.5 mV |
| `noise_rms` | Sampled noise, input-referred, an estimate from `.noise` | ota bench's network, track and amplify phases |

<!-- generated parameters: by doc/datasheet.tcl from build/signoff/rumdac/spec/model/tt/model_parameters.txt, build/signoff/rumdac/spec/model/ss/model_parameters.txt, build/signoff/rumdac/spec/model/ss_cold/model_parameters.txt, build/signoff/rumdac/spec/model/ff/model_parameters.txt -->
The model takes the parameters below at each corner, in SI units (`signoff run signoff/rumdac.toml` in build/signoff/rumdac, report.json of 2026-12-21 01:53 UTC, SIGNOFF OPEN, datasheet generated at commit e268fc5 + uncommitted changes).

| Parameter | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| `cs_p0` | 5.254e-14 | 6.043e-14 | 6.043e-14 | 4.537e-14 |
| `cs_p1` | 5.254e-14 | 6.043e-14 | 6.043e-14 | 4.537e-14 |
| `cs_p2` | 5.253e-14 | 6.042e-14 | 6.042e-14 | 4.535e-14 |
| `cs_p3` | 5.255e-14 | 6.044e-14 | 6.044e-14 | 4.537e-14 |
| `cs_p4` | 5.254e-14 | 6.042e-14 | 6.042e-14 | 4.536e-14 |
| `cs_p5` | 5.254e-14 | 6.043e-14 | 6.043e-14 | 4.537e-14 |
| `cs_p6` | 5.254e-14 | 6.043e-14 | 6.043e-14 | 4.537e-14 |
| `cs_p7` | 5.256e-14 | 6.045e-14 | 6.045e-14 | 4.538e-14 |
| `cf_p` | 1.051e-13 | 1.209e-13 | 1.209e-13 | 9.073e-14 |
| `cs_n0` | 5.255e-14 | 6.043e-14 | 6.043e-14 | 4.537e-14 |
| `cs_n1` | 5.255e-14 | 6.043e-14 | 6.043e-14 | 4.537e-14 |
| `cs_n2` | 5.254e-14 | 6.043e-14 | 6.043e-14 | 4.536e-14 |
| `cs_n3` | 5.256e-14 | 6.045e-14 | 6.045e-14 | 4.538e-14 |
| `cs_n4` | 5.253e-14 | 6.042e-14 | 6.042e-14 | 4.536e-14 |
| `cs_n5` | 5.254e-14 | 6.043e-14 | 6.043e-14 | 4.537e-14 |
| `cs_n6` | 5.254e-14 | 6.043e-14 | 6.043e-14 | 4.537e-14 |
| `cs_n7` | 5.254e-14 | 6.043e-14 | 6.043e-14 | 4.537e-14 |
| `cf_n` | 1.051e-13 | 1.209e-13 | 1.209e-13 | 9.073e-14 |
| `ota_e1` | 0.0003392 | 0.0003461 | 0.0003048 | 0.0003677 |
| `ota_e2` | -2.437e-8 | -3.621e-8 | -2.773e-8 | -2.343e-8 |
| `ota_e3` | 4.92e-5 | 0.0001181 | 4.533e-5 | 3.07e-5 |
| `tau` | 2.108e-9 | 3.888e-9 | 2.014e-9 | 1.286e-9 |
| `slew` | 77370000.0 | 75790000.0 | 78190000.0 | 88100000.0 |
| `tail` | 0.1089 | 0 | 0.1998 | 0.0959 |
| `tail_tau` | 5.135e-9 | 3.888e-9 | 5.531e-9 | 4.044e-9 |
| `residue_offset` | -0.0007194 | -0.0008981 | -0.0007153 | -2.553e-5 |
| `beta` | 0.1579 | 0.155 | 0.1632 | 0.1578 |
| `input_point0` | -0.7 | -0.7 | -0.7 | -0.7 |
| `input_error0` | 0.0002029 | 0.0002894 | 0.0002617 | 5.566e-5 |
| `input_point1` | -0.4 | -0.4 | -0.4 | -0.4 |
| `input_error1` | 0.0001986 | 0.0002894 | 0.0002991 | 9.6e-5 |
| `input_point2` | -0.2 | -0.2 | -0.2 | -0.2 |
| `input_error2` | 0.000123 | 0.0002129 | 0.0003182 | 5.936e-5 |
| `input_point3` | 0 | 0 | 0 | 0 |
| `input_error3` | 0 | 0 | 0 | 0 |
| `input_point4` | 0.2 | 0.2 | 0.2 | 0.2 |
| `input_error4` | -9.815e-5 | -0.0001606 | -0.0002778 | -2.488e-5 |
| `input_point5` | 0.4 | 0.4 | 0.4 | 0.4 |
| `input_error5` | -0.000169 | -0.0002326 | -0.0002509 | -5.889e-5 |
| `input_point6` | 0.7 | 0.7 | 0.7 | 0.7 |
| `input_error6` | -0.0001779 | -0.0002254 | -0.0001913 | -1.514e-5 |
| `comp_offset0` | 0.008 | 0.008 | 0.008 | 0.008 |
| `comp_offset1` | 0.008 | 0.008 | 0.008 | 0.008 |
| `comp_offset2` | 0.008 | 0.008 | -0.008 | -0.008 |
| `comp_offset3` | -0.008 | -0.008 | 0.008 | 0.008 |
| `comp_offset4` | -0.008 | -0.008 | -0.008 | -0.008 |
| `comp_offset5` | -0.008 | -0.008 | -0.008 | -0.008 |
| `noise_rms` | 0.0002095 | 0.0002239 | 0.0001963 | 0.0001974 |
<!-- end generated parameters -->

## 10. Characteristic Curves

### 10.1 Residue Transfer Curve

<!-- generated fig_residue: by doc/datasheet.tcl from build/model/residue_tt.dat -->
![Residue transfer curve](residue_transfer.png)

Figure 1. Residue against the differential input at tt at 16 DC inputs. The line joins the model's residues within each code, and the points are the transistor stage's. The lower panel gives the model less the transistors. Source: model and transistors, `make model`, build/model/residue_tt.dat of 2026-12-21 02:01 UTC, datasheet generated at commit e268fc5 + uncommitted changes.
<!-- end generated fig_residue -->

### 10.2 Residue Settling

<!-- generated fig_settling: by doc/datasheet.tcl from build/signoff/rumdac/spec/settle/tt/settle_wave0, build/signoff/rumdac/spec/settle/tt/settle_wave1 -->
![Residue settling](residue_settling.png)

Figure 2. Differential residue of conversions 5 (to -FS), 6 (to +FS) and 7 (to -FS) of the settle bench at tt, from CK2 rise. CK2D rises 3.5 ns later, and the next stage samples at CK2 fall. The lower panel gives the output's distance from the reference run's output 0.2 ns before its CK2 fall, whose amplify phase lasts 1 us. Source: extracted core, `signoff run signoff/rumdac.toml` in build/signoff/rumdac, report.json of 2026-12-21 01:53 UTC, SIGNOFF OPEN, datasheet generated at commit e268fc5 + uncommitted changes.
<!-- end generated fig_settling -->

### 10.3 OTA Loop Gain

<!-- generated fig_loop: by doc/datasheet.tcl from build/signoff/rumdac/spec/ota/*/loopdm.txt -->
![OTA loop gain and phase](ota_loop_gain.png)

Figure 3. Differential loop gain of the OTA at the stage's feedback factor with its real loads, by Middlebrook's injection, at tt, ss, ss_cold, ff. The phase margin is 180 degrees plus the phase where the gain crosses 0 dB. Source: schematic OTA and CMFB with the core's switch devices, `signoff run signoff/rumdac.toml` in build/signoff/rumdac, report.json of 2026-12-21 01:53 UTC, SIGNOFF OPEN, datasheet generated at commit e268fc5 + uncommitted changes.
<!-- end generated fig_loop -->

### 10.4 INL Before and After Calibration

<!-- generated fig_inl: by doc/datasheet.tcl from build/model/inl_tt.dat -->
![INL before and after calibration](inl.png)

Figure 4. INL of the model at tt with nominal weights and after calibration with test-mode weights. Source: model, `make model`, build/model/inl_tt.dat of 2026-12-21 02:05 UTC, datasheet generated at commit e268fc5 + uncommitted changes.
<!-- end generated fig_inl -->

### 10.5 Held-Sample Spectrum

<!-- generated fig_held: by doc/datasheet.tcl from build/signoff/rumdac/spec/sfdr/tt/sfdr.dat -->
![Held-sample spectrum](held_spectrum.png)

Figure 5. Spectrum of 100 held samples (the summing-node charge frozen at CK1 fall) of a 1.6 Vpp sine with 49 cycles in the record, at 10 MS/s and tt, with no window. Source: extracted core, `signoff run signoff/rumdac.toml` in build/signoff/rumdac, report.json of 2026-12-21 01:53 UTC, SIGNOFF OPEN, datasheet generated at commit e268fc5 + uncommitted changes.
<!-- end generated fig_held -->

### 10.6 Model Spectrum at 20 MS/s

<!-- generated fig_model20: by doc/datasheet.tcl from build/model/spectrum_20msps_tt.dat -->
![Model spectrum at 20 MS/s](model_spectrum_20msps.png)

Figure 6. Output spectrum of the model with the ideal 9-bit back end at 20 MS/s and tt. Source: model, `make model`, build/model/spectrum_20msps_tt.dat of 2026-12-21 02:01 UTC, datasheet generated at commit e268fc5 + uncommitted changes.
<!-- end generated fig_model20 -->

### 10.7 Drawn MDAC Core

<!-- generated fig_core: by doc/datasheet.tcl from doc/mdac_core.png -->
![Drawn MDAC core](mdac_core.png)

Figure 7. The MDAC core as `make layout` draws it with Magic (layout/mdac.tcl), plotted with KLayout by `make plot`. No corner applies. Source: drawn layout, doc/mdac_core.png of 2026-12-20 23:28 UTC.
<!-- end generated fig_core -->

## 11. Sources

`make datasheet` rewrites the parts of this datasheet between its generated
markers and the plots in `doc/`, from the results that `make check` and
`make model` leave in `build/`. Other folders can be named with
`SIGNOFF_DIR`, `CORE_DIR` and `MODEL_DIR`. A part whose results do not
exist is written as not run.

This edition was generated from the sign-off results of the clean-clone CI
run of commit 01d9472 (`.ci/run` with an empty HOME, README section 5),
copied into `build/signoff`, and from `make model` at commit e268fc5, whose
benches, circuits and model are those of 01d9472.

<!-- generated runs: by doc/datasheet.tcl from report.json and spec/values.csv of each folder -->
The generated parts of this datasheet were read from the results below.

| Configuration | Run |
|---|---|
| signoff/rumdac.toml | `signoff run signoff/rumdac.toml` in build/signoff/rumdac, report.json of 2026-12-21 01:53 UTC, SIGNOFF OPEN, datasheet generated at commit e268fc5 + uncommitted changes |
| signoff/mdac_core.toml | `signoff run signoff/mdac_core.toml` in build/signoff/mdac_core, report.json of 2026-12-21 01:53 UTC, SIGNOFF PASS, datasheet generated at commit e268fc5 + uncommitted changes |
| make model | `make model` in build/model, newest file of 2026-12-21 02:05 UTC |
<!-- end generated runs -->
