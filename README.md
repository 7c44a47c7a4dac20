<!-- ------------------------------------------------------------------
  README.md   rumdac first pipeline stage
------------------------------------------------------------------- -->

# rumdac

rumdac is the first stage of a 10-bit, 10 MS/s pipeline ADC for a
microcontroller's analog front end, in SKY130 on 1.8 V devices (1.7 to 1.9 V,
-40 to 105 C). The stage has no sample-and-hold amplifier. A gate-bootstrapped
input switch and a 2.5-bit MDAC sample the input together with a sub-ADC of six
comparators on the falling edge of CK1. The MDAC subtracts the decided code and
amplifies the residue by four into a 1.6 Vpp differential range for the next
stage. A test mode switches one MDAC unit between two reference levels on
alternate conversions, so each unit's digital weight W = Vres(b) - Vres(a) can
be measured in production.

## 1. Block Diagram

The signal path is shown below. Every block is a hand-written SPICE
subcircuit in `netlist/`, and the controller is synthesised from
`rtl/controller.sv` to sky130_fd_sc_hd cells and simulated on their
transistors.

```
 VINP/VINN --+--> bootstrap_switch x2 --> Cs 8 x 50 fF a side --+
             |                                                  +--> ota + cmfb --> VRESP/VRESN
             |                     VREFP/VREFN --> DAC switches |     Cf 2 x 50 fF    (next stage
             |                                       ^ d[7:0]   |                      200 fF)
             +--> subadc (ladder, 6 comparators) -- t[5:0] --> controller --> code[2:0], phase
```

## 2. Results

The table below lists the figures of the specification's rows and of the
project's own rows, each with the corner where it is worst, as the sign-off
tool printed them in the clean-clone CI run of commit 01d9472 (section 5),
`signoff run` on both configurations in `signoff/`. The last column is the
tool's own status. The tool labels a row schematic when its bench reaches
any block with no layout, and every stage bench reaches the undrawn input
switch, sub-ADC or controller. In those rows the MDAC core is simulated
from its extracted netlist (Magic, capacitance only), and the input
switches, sub-ADC and controller from their schematics. The ota bench runs
the OTA and CMFB on the schematic with the core's own switch devices around
them, the model and calib rows come from the real-number model, and the
logic and flow rows from the controller's RTL and routed layout.

| Row | Limit | Figure | Worst corner | Sign-off status |
|---|---|---|---|---|
| Residue settling error at 10 MS/s (`settle.error_mv`) | at most 0.8 mV | 0.146 mV (tt 0.080, ss_cold 0.019, ff 0.093) | ss | met on the schematic |
| OTA DC gain over the full swing (`ota.gain_min_db`) | at least 60 dB | 62.1 dB (tt 66.8, ss_cold 66.7, ff 68.0) | ss | met on the schematic |
| OTA phase margin at the stage's feedback factor (`ota.pm_deg`) | at least 60 deg | 83.0 deg (tt 85.1, ss 87.0, ss_cold 95.0) | ff | met on the schematic |
| CMFB loop phase margin (`ota.cm_pm_deg`) | at least 45 deg | 61.8 deg | ss_cold | met on the schematic |
| Sub-ADC decision error, 10 mismatch samples (`subadc.decision_error_mv`) | at most 60 mV | 28.0 mV | ff, sample 3 | met on the schematic |
| Held-sample SFDR at 4.9 MHz (`sfdr.sfdr_dbc`) | at least 64 dBc | 75.5 dBc (tt 85.7, ss 80.5, ff 91.0) | ss_cold | met on the schematic |
| Test-mode weight ratio error (`weights.ratio_error_pct`) | at most 0.2 % | 0.0064 % | tt | met on the schematic |
| Power at 10 MS/s, references excluded (`power.power_mw`) | at most 3 mW | 1.03 mW | tt | met on the schematic |
| Whole stage, 64-conversion sine (`typ.residue_error_mv`) | at most 8 mV | 5.65 mV | tt | met on the schematic |
| Whole stage, 16 conversions across full scale (`stage.residue_error_mv`) | at most 8 mV | 3.98 mV (tt 3.09, ss_cold 3.25, ff 1.56) | ss | met on the schematic |
| Output common mode after power-up (`startup.cm_error_mv`) | at most 20 mV | 19.92 mV (tt 18.78, ss_cold 5.65, ff 14.04) | ss | met on the schematic, 0.08 mV of margin |
| Model against the stage at 16 DC inputs (`model.residue_error_mv`) | at most 1 mV | 0.362 mV (tt 0.046, ss 0.102, ff 0.088) | ss_cold | met on the schematic |
| INL after calibration, 3 mismatch samples (`calib.inl_cal_lsb`) | at most 1 LSB | 0.443 LSB (samples 0.363, 0.443, 0.422) | ss, sample 2 | met on the schematic |
| INL with nominal weights, same samples (`calib.inl_uncal_lsb`) | no limit | 0.414 LSB (samples 0.282, 0.267, 0.414) | ss, sample 3 | measured (stretch) |
| Controller testbench failures (`logic.failures`) | 0 | 0 | none | met |
| Controller outputs unknown after reset (`logic.unknown_outputs`) | 0 | 0 | none | met |
| Routing violations of the controller (`flow.route_violations`) | 0 | 0 | none | met |
| Setup slack, slow and fast corners, 5 % derate (`flow.setup_slack_ns`) | at least 0 ns | 0.220 ns | slow | met |
| Hold slack, slow and fast corners, 5 % derate (`flow.hold_slack_ns`) | at least 0 ns | 0.349 ns | fast | met |
| Drawn core's settling error (`core.error_mv`, `signoff/mdac_core.toml`) | at most 0.8 mV | 0.146 mV | ss | met |
| Input-switch junction forward bias (`stage.junction_bias_v`, own row) | at most 0.3 V | 0.013 V | tt | met on the schematic |
| Unit bits settled ahead of CK2D (`stage.d_margin_ns`, own row) | at least 1 ns | 2.44 ns (tt 2.77, ss 2.49, ff 2.96) | ss_cold | met on the schematic |
| Calibrated codes missing inside the range (`calib.missing_codes`, own row) | at most 0 | 0 | every sample | met on the schematic |
| Calibrated codes lost at the worse end (`calib.end_codes_lost`, own row) | at most 8 | 1 | every sample | met on the schematic |
| Model against the drawn core's 20 MS/s steps (`model.settle20_residue_error_mv`, own row) | at most 0.3 mV | 3.33 mV (tt 0.245, ss_cold 2.94, ff 0.192) | ss | missed, in `signoff/pending` |
| Residue settling error at 20 MS/s (`settle20.error_mv`, stretch) | at most 0.8 mV | 10.8 mV (tt 2.08, ss_cold 6.02, ff 0.76) | ss | missed (stretch) |
| SNDR at 20 MS/s (`model.sndr_20msps_db`, stretch) | at least 58 dB | 56.8 dB (tt 59.2, ss_cold 57.7, ff 60.1) | ss | missed (stretch) |

`signoff/mdac_core.toml` ended SIGNOFF PASS. `signoff/rumdac.toml` ended
SIGNOFF OPEN, because the model's settling agreement is missed at ss and
ss_cold and stands in `signoff/pending` with its three attempts. Only SIGNOFF
PASS is signed off, so the stage is not signed off in this release.

The sfdr figure is taken from the summing-node charge frozen at CK1 fall,
which the next stage sees. The bench also prints the residue at the end of
amplify referred back to the input. At tt the two differ by 8.9 dB, because
the residue also carries the OTA's virtual-ground error, so the agreement
within 1 dB that was sought between them was not reached
(`doc/design_notes.rst`, section 3).

The startup row reads the output common mode at the end of the fifth
amplify phase, while it still swings. It settles about 24 mV off VCM at ss
from the ninth phase on, so the row's 0.08 mV of margin is no margin. This is
open as design review finding G9.

The OTA bench also prints the figures behind the settling budget. They are
given below for each corner, from the same run.

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| gm (mS) | 1.18 | 1.01 | 1.35 | 1.35 |
| Loaded unity-gain frequency (MHz) | 295 | 238 | 495 | 358 |
| Slew current a side (uA) | 35.8 | 35.6 | 34.6 | 36.2 |
| OTA and CMFB power (mW) | 0.494 | 0.467 | 0.468 | 0.521 |

Rows that are not met are listed in `signoff/pending`, which `make check`
prints. The design review and its coverage are in `doc/design_review.rst`,
every design failure met with its cause and fix in `doc/design_notes.rst`,
and the stage's datasheet in `doc/datasheet.md`.

### 2.1 Drawn MDAC core

`make layout` draws the core with Magic's device generators
(`layout/mdac.tcl`), then runs Magic's full DRC, netgen LVS against
`netlist/mdac_core.sp` and capacitance-only extraction. The twenty units form
one common-centroid array inside a ring of 22 dummy units, the OTA's input
pair is interdigitated ABBA, and the two sides of the core are balanced so
that each side's residue gain from the extracted wiring is 4.000 within
0.01%. The core is 80,760 um2 (`mdac_core.area_um2`).

![Drawn MDAC core](doc/mdac_core.png)

The plot is drawn by `make plot` with KLayout. `make layout` leaves `doc/`
as it finds it.

`signoff/mdac_core.toml` (kind analog) passes the sign-off tool's DRC, LVS and
extraction and judges the core's settling row on the extracted netlist at
every corner.

The settling bench below runs the extracted core with its input switches
and the next-stage samplers, the unit bits set by the bench as levels.
`settle` in the stage configuration runs the same circuit, so the two rows
read the same figures.

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Settling error on the held sample (mV) | 0.080 | 0.146 | 0.019 | 0.093 |
| Error 0.2 ns before CK2 falls (mV) | 0.103 | 0.126 | 0.046 | 0.073 |
| Next-stage sampler kick (mV) | 0.68 | 0.74 | 0.08 | 3.06 |

### 2.2 Model, calibration and controller

The real-number model (`model/stage_model.sv`, with the ideal 9-bit back end
of `model/backend.sv` and the driver `model/model_tb.sv`) runs in Icarus. It
samples the input, decides six thresholds with their comparator offsets,
takes the unit bits from `rtl/controller.sv`, and forms the residue by
charge balance from the unit and feedback capacitances, the OTA's static
input error and the feedback factor. It then slews and settles the residue
over the amplify window. The model bench makes its block runs at each
corner: the ota bench's DC sweep and `.noise` runs for the OTA's error and
the noise estimate, the subadc bench for the comparator offsets (three
halvings, so each offset is the centre of a 16 mV bin), the input switches,
core and sub-ADC with bench-set unit bits for the residue offset, the
feedback factor and a table of sampled-input errors, and the same circuit
at 20 MS/s for the settling. The slew rate and time constants are fitted on
a full-scale step and judged on a half- and a quarter-scale step
(`model.settle20_residue_error_mv`). The bench then runs the whole stage
(extracted core) at 16 DC inputs, each 20 mV or more from every threshold
and 50 mV or more from every input of the fit, and compares the model with
it. The table gives the figures of the CI run of section 5.

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Model against the stage at 10 MS/s (mV) | 0.046 | 0.102 | 0.362 | 0.088 |
| Model against the core's held-out 20 MS/s steps (mV) | 0.245 | 3.33 | 2.94 | 0.192 |
| SNDR at 20 MS/s, noise estimated from `.noise` (dB) | 59.2 | 56.8 | 57.7 | 60.1 |
| Slew rate, differential (V/us) | 77.4 | 75.8 | 78.2 | 88.1 |
| Main time constant (ns) | 2.11 | 3.89 | 2.01 | 1.29 |
| Tail fraction and time constant (ns) | 0.109, 5.13 | none | 0.200, 5.53 | 0.096, 4.04 |
| Feedback factor of the drawn core | 0.158 | 0.155 | 0.163 | 0.158 |
| Residue offset (mV) | -0.72 | -0.90 | -0.72 | -0.03 |
| Sampled noise, input-referred (uV rms) | 209 | 224 | 196 | 197 |

The settling agreement is met at tt and ff and missed at ss and ss_cold,
where the drawn core settles its full-scale step with a smaller relative
error than its smaller steps, which no slew-limited model reproduces. The
row stands in `signoff/pending` with its three attempts
(`doc/design_notes.rst`, section 3), and the 20 MS/s SNDR, a stretch row,
is missed at ss and ss_cold.

The calib bench runs test mode at ss on each of three mismatch samples, reads
the eight weights on the OTA's outputs and every unit's capacitance from the
same loaded deck, builds the model from block runs of the same sample as the
model bench does, and converts a ramp of 16 points a code. The calibrated INL (0.363 to 0.443 LSB) is no lower than the uncalibrated one (0.267 to 0.414 LSB) on these samples.
The measured weights agree with the model's own within 0.016 %, and the
model's exact weights give the same INL, so the figure is set by the 9-bit
back end, whose step is half a 10-bit LSB, while the drawn units match
within about 0.1 %. With one unit drawn 1 % large, calibration takes the
INL from 0.697 to 0.252 LSB (`make calplant`), and in the model alone from
0.736 to 0.165 LSB, while the same weights one unit over give 1.125 LSB
(`tests/test_calibration.tcl`). The controller's testbench (`bench/logic_tb.sv`) made 1,435 checks with no failure, and its reset test left no output unknown. The routed controller has no violation and 0.22 ns of setup slack at the slow corner (1.6 V, -40 C) with the 5 % derate.

The four planted faults of `signoff/rumdac.toml` and `signoff/mdac_core.toml`
are listed below. Each is a patch of `tests/faults/` that the sign-off tool
applies to a copy, and each was caught in the CI run.

| Fault | Slip | Row that catches it |
|---|---|---|
| `ota_cascode_width` | One OTA cascode drawn 4.8 um wide in place of 48 um | `ota_gain` at every corner |
| `switch_gate_boot` | Unit 5's sampling switch gated from the booster's top plate | `inl_calibrated` at ss (17.0 LSB on one mismatch sample in a bench run) |
| `layout_plate_via` | The via where each bottom-plate wire leaves the capacitor array left out of `layout/mdac.tcl` | LVS of `make layout` |
| `logic_phase_reset` | The test phase register reset to a in place of b | `logic_bench` (324 failures in a bench run) |

### 2.3 Runs outside CI

The runs below are make targets that CI does not run. Their figures are
recorded here and in `doc/design_review.rst`. `make calplant`, and the
startup and subadc benches of `make crossed`, were run on this release. The
others were run on the release before it, with the same drawn core and
circuits, before the benches took the KLU solver and the sub-ADC bench its
shorter bisection, and were not run again.

| Run | Command | Result |
|---|---|---|
| One unit drawn 1 % large, calibrated at ss (review finding G1) | `make calplant` | Extracted core without mismatch: the planted unit's weight 0.932 % above the others' mean and within 0.002 % of the model's, INL 0.252 LSB calibrated against 0.697 LSB uncalibrated. The intact core reads 0.279 and 0.337 LSB |
| CK2D 200 ps early and late (review finding R3) | `make skew` | Held residues moved by 0.02 mV or less at tt (limit 0.1 mV), final extracted core |
| CKS moved alone (review finding R4) | `make cks` | SFDR 85.72 dBc on time, 86.10 dBc with CKS 0.5 ns late, 85.99 dBc 0.25 ns early, tt, extracted core. 0.5 ns early would fall with CK1 and was not run |
| Stage under mismatch, five samples at tt | `make mismatch` | Residue error 4.3 to 28.2 mV and residue offset -20.9 to +25.6 mV, final extracted core |
| Crossed corners: ff at 1.7 V and 105 C with the passives low (ff_hot_lv), ss with the passives low (ss_rc_low), ff with the passives high (ff_rc_high), and ss_cold for the sub-ADC | `make crossed` | Final core: stage 4.61, 4.59 and 1.80 mV and the ota bench (schematic) with gain 62.1 dB or more and phase margin 83.8 degrees or more, from the release before. On this release: startup 21.3 mV at ff_hot_lv (missed, listed in `signoff/pending`) and 19.3 mV at ss_rc_low, and the sub-ADC's decision error 17.8 to 23.4 mV (2 samples a corner, worst at ss_cold) |

The residue offsets under mismatch were not traced to their devices. With
the worst decision error (28.2 mV at the input, so 113 mV beyond +-0.4 V at
the residue) and the worst offset of the mismatch run (25.6 mV), the residue stays
within +-0.54 V, inside the +-0.8 V over which the OTA's gain is at least
62.1 dB.

## 3. Use

On a machine with the tools of section 4, two commands cover the stage. Both
need `PDK_ROOT` set to the folder that holds `sky130A` (`/opt/pdk` on the
project's machine image), and `make check` also needs `FLOW_HOME` set to the
`flow` folder of OpenROAD-flow-scripts (`/opt/orfs/flow` there). `.ci/run`
sets both to those defaults when they are unset.

| Command | What it does |
|---|---|
| `make typ` | Runs the whole stage on transistors at typical for 64 conversions of a 1.6 Vpp sine and prints its figures. |
| `make check` | Builds the controller netlist and the drawn core, runs the measurement tests, runs `signoff run` on both configurations in `signoff/` side by side, and prints `signoff/pending`. This is the test command that CI runs. |

The other targets are listed below.

| Command | What it does |
|---|---|
| `make test` | Runs the measurement, model and generator tests, and the planted-unit capacitance test. |
| `make layout` | Draws the MDAC core, runs DRC, LVS and extraction in `build/layout`, and leaves the tools' reports there. |
| `make plot` | Plots the drawn core into `doc/mdac_core.png` with KLayout. |
| `make calplant` | Runs calib at ss on the extracted core, then on a copy with unit 3 drawn 1 % large, and prints the planted unit's weight error and both INL figures. |
| `make testmode CAP=3` | Runs the stage in test mode at typical and prints the weight of unit 3 and its fraction of all weights. |
| `make model` | Runs the model and calib benches at typical (calib on its first mismatch sample), gathers their files in `build/model` and draws the model's curves in `doc/`. |
| `make datasheet` | Regenerates the tables and plots of `doc/datasheet.md` from the results of `make check` in `build/signoff` and of `make model` in `build/model`. |
| `make logic` | Runs the controller's self-checking testbench and reset test in Icarus. |
| `make flow` | Runs the controller through the OpenROAD flow in `build/flow` and prints its routing violations and slacks. |
| `make crossed` | Runs the ota, startup, stage and subadc benches at the crossed corners of `corners/crossed.toml`. |
| `make mismatch` | Runs the stage bench at typical with five fixed-seed mismatch samples. |
| `make skew` | Runs the settling circuit with CK2D 200 ps early, on time and late. |
| `make cks` | Runs the sfdr bench with CKS moved alone by 0.5 ns each way. |

## 4. Tools

The project needs the tools below. They are those of the machine image the
project is built on, and `.ci/run` installs the Debian packages among them.

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off. `signoff run signoff/rumdac.toml` runs every bench at its corners and judges each figure against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 | Every bench. |
| Yosys with read_slang | Synthesis of the controller to sky130_fd_sc_hd. |
| Magic 8.3 and Netgen 1.5 | Drawing, DRC, extraction and LVS of the MDAC core. |
| KLayout 0.30 | The plot of the drawn core in `doc/`. |
| Icarus Verilog 13 (`iverilog`, `vvp`) | The real-number model, the controller's testbench and its reset test. |
| OpenROAD with OpenROAD-flow-scripts (`FLOW_HOME`) | The controller's place and route on sky130hd and its slow and fast timing. |
| gnuplot (Debian `gnuplot-nox`) | The plots of `make model` and `make datasheet`. CI draws none. |
| tclsh 8.6 with tcllib (Debian `tcl`, `tcllib`) | Measurement code, its tests, the controller's SPICE netlist, the command benches (subadc, weights, model, calib, logic, flow) and the datasheet generator. |
| flock (Debian `util-linux`, an essential package) | `make test` holds a lock on `build/tests`, so two test runs in one tree never share the model's build folder. |
| SKY130 PDK (`sky130A` under `PDK_ROOT`) | Device models and standard cells. |

## 5. Run Times

The CI run of this release is `.ci/run` on a clean clone of commit 01d9472,
the last commit that changed more than documents, with an empty HOME and 8
cores. It ended SIGNOFF PASS for `signoff/mdac_core.toml` and SIGNOFF OPEN
for `signoff/rumdac.toml` (the model's settling agreement, pending), and
took 35.3 minutes of wall time and 223 CPU minutes (user plus system, as
`time` reported them). A clean-clone run of commit 00ef33d, whose benches
and circuits are the same, printed the same value in every row in 37.5
minutes and 236 CPU minutes. Both are over the budget of 180 CPU minutes
and 30 minutes on 8 cores, so the budget stands in `signoff/pending` as the
project row `ci:cpu_minutes`. On a 2-core machine of the same speed the run
would take about 112 minutes if its runs kept both cores busy, inside CI's
120-minute limit with little to spare. The commits after 01d9472 change documents, the datasheet's plots and
tables, and the reason text of the project rows in `signoff/pending`, which
no check reads.

The times below are the wall times of the runs in the CI run of 01d9472,
each from the first to the last file of its run folder. Each run is one
ngspice thread, and 8 to 16 runs shared the 8 cores, so a run's time is
close to its CPU time or above it. The release before this one took 331 CPU
minutes in the same kind of run, with subadc at 99 run-minutes, sfdr 66,
model 41 and settle and core 37 each. The benches now use the KLU solver
in every transient deck that runs no `.noise`, the sub-ADC's bisection runs
the comparators without the core, and the model's settling comes from its
own 20 MS/s block run in place of the ota bench's loop runs.

| Bench | Corners, samples | Time of one run | Runs in all |
|---|---|---|---|
| ota | 4 | 2.3 to 7.6 min | 16.0 min |
| settle | 4 | 5.7 to 6.3 min | 24.0 min |
| settle20 | 4 | 2.7 to 3.3 min | 11.6 min |
| core (`signoff/mdac_core.toml`) | 4 | 5.8 to 6.7 min | 24.6 min |
| subadc | ss, ff x 10 | 0.9 to 1.4 min | 23.2 min |
| sfdr | 4 | 8.4 to 9.8 min | 36.3 min |
| weights | tt | 11.1 min | 11.1 min |
| calib | ss x 3 | 3.9 to 4.1 min | 11.9 min |
| power | tt | 1.6 min | 1.6 min |
| typ | tt | 10.4 min | 10.4 min |
| stage | 4 | 3.0 to 3.8 min | 13.5 min |
| startup | 4 | 1.2 to 1.4 min | 5.1 min |
| model | 4 | 9.2 to 10.1 min | 37.9 min |
| logic | none | under 0.1 min | under 0.1 min |
| flow | none | 2.8 min | 2.8 min |
| Faults: `ota_cascode_width` at 4 corners, `switch_gate_boot` on calib at ss x 3, `logic_phase_reset`, `layout_plate_via` | | 0.6 to 3.8 min | 15.8 min |

Three runs are over the 10-minute aim for one run: weights (11.1 minutes),
typ (10.4) and one model run (10.1). They stand in `signoff/pending` as the
project row `ci:longest_run`. sfdr, model, settle and core take half of
the run-minutes, and settle and core simulate the same circuit for two
locked rows.
