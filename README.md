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

The table below lists the figures of the specification's transistor rows and
of the project's own rows, each with the corner where it is worst. All of
them come from the CI run of this release (section 5), `signoff run` on
both configurations in `signoff/`. Every stage bench that reaches the MDAC
core simulates its extracted netlist (Magic, capacitance only), so the
source column says extracted. The ota bench measures the OTA and CMFB on
the schematic with the core's own switch devices around them, as its rows
say. No figure yet comes from the model, which is not built.

| Row | Limit | Figure | Worst corner | Source | Status |
|---|---|---|---|---|---|
| Residue settling error at 10 MS/s (`settle.error_mv`) | at most 0.8 mV | 0.143 mV (tt 0.080, ss_cold 0.019, ff 0.080) | ss | extracted | met |
| OTA DC gain over the full swing (`ota.gain_min_db`) | at least 60 dB | 62.1 dB (tt 66.8, ss_cold 66.7, ff 68.0) | ss | schematic | met |
| OTA phase margin at the stage's feedback factor (`ota.pm_deg`) | at least 60 deg | 83.0 deg (tt 85.1, ss 87.0, ss_cold 95.0) | ff | schematic | met |
| CMFB loop phase margin (`ota.cm_pm_deg`) | at least 45 deg | 61.8 deg | ss_cold | schematic | met |
| Sub-ADC decision error, 10 mismatch samples (`subadc.decision_error_mv`) | at most 60 mV | 28.2 mV | ff, sample 6 | extracted | met |
| Held-sample SFDR at 4.9 MHz (`sfdr.sfdr_dbc`) | at least 64 dBc | 75.5 dBc (tt 85.7, ss 80.5, ff 91.0) | ss_cold | extracted | met |
| Test-mode weight ratio error (`weights.ratio_error_pct`) | at most 0.2 % | 0.0138 % | tt | extracted | met |
| Power at 10 MS/s, references excluded (`power.power_mw`) | at most 3 mW | 1.03 mW | tt | extracted | met |
| Whole stage, 64-conversion sine (`typ.residue_error_mv`) | at most 8 mV | 5.65 mV | tt | extracted | met |
| Whole stage, 16 conversions across full scale (`stage.residue_error_mv`) | at most 8 mV | 3.97 mV (tt 3.07, ss_cold 3.09, ff 1.55) | ss | extracted | met |
| Output common mode after power-up (`startup.cm_error_mv`) | at most 20 mV | 19.93 mV (tt 18.85, ss_cold 5.68, ff 14.12) | ss | extracted | met, 0.07 mV of margin |
| Drawn core's settling error (`core.error_mv`, `signoff/mdac_core.toml`) | at most 0.8 mV | 0.143 mV | ss | extracted | met |
| Input-switch junction forward bias (`stage.junction_bias_v`, own row) | at most 0.3 V | 0.011 V | ff | extracted | met |
| Unit bits settled ahead of CK2D (`stage.d_margin_ns`, own row) | at least 1 ns | 2.44 ns | ss_cold | extracted | met |
| Residue settling error at 20 MS/s (`settle20.error_mv`, stretch) | at most 0.8 mV | 10.8 mV (tt 2.08, ss_cold 6.00, ff 0.76) | ss | extracted | missed, stretch |

The sign-off tool labels every row of the stage configuration
(`signoff/rumdac.toml`, kind models) as schematic. The netlist that each
stage run simulated (`cells.spice` in its run folder) holds the flat
extracted core, and `bench/weights.tcl` reads the renumbered capacitors of
that netlist. Only the ota bench, which does not reach the core, is on the
schematic.

The sfdr figure is taken from the summing-node charge frozen at CK1 fall,
which the next stage sees. The bench also prints the residue at the end of
amplify referred back to the input (75.1 to 76.8 dBc). At tt the two differ
by 8.9 dB, because the residue also carries the OTA's virtual-ground error,
so the agreement within 1 dB that was sought between them was not reached
(`doc/design_notes.rst`, section 3).

The startup row is met by 0.07 mV at ss on the extracted core, against
0.4 mV on the schematic core. The CMFB control node carries 71.5 fF of
drawn wiring beside its 10 fF sensing capacitors, so each period removes
less of the common-mode error after power-up (`doc/design_notes.rst`).

The OTA bench also prints the figures behind the settling budget. They are
given below for each corner, from the same run.

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| gm (mS) | 1.18 | 1.01 | 1.35 | 1.35 |
| Loaded unity-gain frequency (MHz) | 295 | 238 | 495 | 358 |
| Loop crossover (MHz) | 58.9 | 47.1 | 78.3 | 73.2 |
| Slew current a side (uA) | 35.8 | 35.6 | 34.6 | 36.2 |
| Output common mode at the operating point (V) | 0.907 | 0.863 | 0.859 | 0.960 |

Rows that are not met or not built yet are listed in `signoff/pending`, which
`make check` prints. The real-number model, the calibration bench, the
controller's logic bench, reset test and OpenROAD flow, two of the four
planted faults and the datasheet are not built yet. The design review and
its coverage are in `doc/design_review.rst`, and every design failure met
with its cause and fix in `doc/design_notes.rst`.

### 2.1 Drawn MDAC core

`make layout` draws the core with Magic's device generators
(`layout/mdac.tcl`), then runs Magic's full DRC, netgen LVS against
`netlist/mdac_core.sp` and capacitance-only extraction. The twenty units form
one common-centroid array inside a ring of 22 dummy units, the OTA's input
pair is interdigitated ABBA, and the two sides of the core are balanced so
that each side's residue gain from the extracted wiring is 4.000 within
0.01%. The core is 80,760 um2 (`mdac_core.area_um2`).

![Drawn MDAC core](doc/mdac_core.png)

`signoff/mdac_core.toml` (kind analog) passes the sign-off tool's DRC, LVS and
extraction and judges the core's settling row on the extracted netlist at
every corner.

The settling bench below runs the extracted core with its input switches
and the next-stage samplers, the unit bits set by the bench as levels.
`settle` in the stage configuration runs the same circuit, so the two rows
read the same figures.

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| Settling error on the held sample (mV) | 0.080 | 0.143 | 0.019 | 0.080 |
| Error 5 ns before CK2 falls (mV) | 0.155 | 0.207 | 0.072 | 0.129 |
| Next-stage sampler kick (mV) | 0.67 | 0.74 | 0.08 | 3.06 |

### 2.2 Runs outside CI

The runs below are make targets that CI does not run. Their figures are
recorded here and in `doc/design_review.rst`.

| Run | Command | Result |
|---|---|---|
| CK2D 200 ps early and late (review finding R3) | `make skew` | Held residues moved by 0.02 mV or less at tt (limit 0.1 mV), final extracted core |
| CKS moved alone (review finding R4) | `make cks` | SFDR 85.72 dBc on time, 86.10 dBc with CKS 0.5 ns late, 85.99 dBc 0.25 ns early, tt, extracted core. 0.5 ns early would fall with CK1 and was not run |
| Stage under mismatch, five samples at tt | `make mismatch` | Residue error 4.3 to 28.2 mV and residue offset -20.9 to +25.6 mV, final extracted core |
| Crossed corners: ff at 1.7 V and 105 C with the passives low (ff_hot_lv), ss with the passives low (ss_rc_low), ff with the passives high (ff_rc_high), and ss_cold for the sub-ADC | `make crossed` | Final core: stage 4.61, 4.59 and 1.80 mV, startup 21.2 mV at ff_hot_lv (missed, listed in `signoff/pending`) and 19.3 mV at ss_rc_low. The ota bench (schematic): gain 62.1 dB or more, phase margin 83.8 degrees or more. The sub-ADC on the first drawing of the core: decision error 23.2 mV or less (2 samples a corner) |

The residue offsets under mismatch were not traced to their devices. With
the worst decision error (28.2 mV at the input, so 113 mV beyond +-0.4 V at
the residue) and the worst offset of the mismatch run (25.6 mV), the residue stays
within +-0.54 V, inside the +-0.8 V over which the OTA's gain is at least
62.1 dB.

## 3. Use

The commands below need the tools of section 4 and `PDK_ROOT` set to the
folder that holds `sky130A`.

| Command | What it does |
|---|---|
| `make typ` | Runs the whole stage on transistors at typical for 64 conversions of a 1.6 Vpp sine and prints its figures. |
| `make layout` | Draws the MDAC core, runs DRC, LVS and extraction in `build/layout`, and redraws `doc/mdac_core.png`. |
| `make check` | Builds the controller netlist and the drawn core, runs the measurement tests, runs `signoff run` on both configurations in `signoff/` side by side, and prints `signoff/pending`. This is the test command that CI runs. |
| `make testmode CAP=3` | Runs the stage in test mode at typical and prints the weight of unit 3 and its fraction of all weights. |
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
| tclsh 8.6 with tcllib (Debian `tcl`, `tcllib`) | Measurement code, its tests, the controller's SPICE netlist, and the sub-ADC and weights benches. |
| SKY130 PDK (`sky130A` under `PDK_ROOT`) | Device models and standard cells. |

## 5. Run Times

The CPU times below are the user time that the shell's `time` reported
around `signoff sim ... --corner tt` on commit d4da2f5, which differs from
the CI run's commit only in how the weights script prints its figures (ss for
subadc, two samples, halved). They were taken with about fourteen
simulations sharing the 8 cores, so they read high against a quiet machine.
A bench runs once for each corner of its row, and subadc once for each of
its 20 mismatch samples.

| Bench | Corners, samples | CPU time of one run |
|---|---|---|
| ota | 4 | 0.6 min |
| settle | 4 | 2.7 min |
| settle20 | 4 | 2.6 min |
| core (`signoff/mdac_core.toml`) | 4 | 2.2 min |
| subadc | ss, ff x 10 | 1.5 min |
| sfdr | 4 | 9.0 min |
| weights | tt | 10.2 min |
| power | tt | 2.8 min |
| typ | tt | 14.5 min |
| stage | 4 | 5.0 min |
| startup | 4 | 2.6 min |
| make layout | none | 0.3 min |

The CI run of this release, `.ci/run` on a clean clone of commit 12684e5
with an empty HOME and 8 cores, took 24.5 minutes of wall time and 144.4 CPU
minutes (user plus system, as `time` reported them), and ended SIGNOFF PASS
for `signoff/mdac_core.toml` and SIGNOFF OPEN for `signoff/rumdac.toml`, open
only on the rows of `signoff/pending`. The two configurations run side by
side. A first clean-clone run of commit 2a3dde8, on a machine shared with
two other simulations, gave the same figures in 30.5 minutes and 163.6 CPU
minutes. Later commits changed documents, comments, the measurement script's
structure and make targets outside CI.
