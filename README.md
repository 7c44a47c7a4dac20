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
of the project's own rows. All figures below come from sign-off run 2, `signoff run
signoff/rumdac.toml` on the netlists of this release (section 5), except
sfdr at ss_cold, which first finished in the CI run of section 5. Every one
is from the transistor schematic. No figure yet comes from the model or
from an extracted layout, because neither is built. Where a row holds at
several corners, the worst corner is given.

| Row | Limit | Figure | Worst corner | Status |
|---|---|---|---|---|
| Residue settling error at 10 MS/s (`settle.error_mv`) | at most 0.8 mV | 2.17 mV (tt 0.23, ss 0.33, ss_cold 0.33) | ff | missed at ff, pending |
| OTA DC gain over the full swing (`ota.gain_min_db`) | at least 60 dB | 61.0 dB (tt 66.6, ss_cold 66.6, ff 67.8) | ss | met |
| OTA phase margin at the stage's feedback factor (`ota.pm_deg`) | at least 60 deg | 81.8 deg | ff | met |
| CMFB loop phase margin (`ota.cm_pm_deg`) | at least 45 deg | 62.2 deg | ss_cold | met |
| Sub-ADC decision error, 10 mismatch samples (`subadc.decision_error_mv`) | at most 60 mV | 26.3 mV | ff, sample 4 | met |
| Held-sample SFDR at 4.9 MHz (`sfdr.sfdr_dbc`) | at least 64 dBc | 60.7 dBc (tt 73.0, ss 70.0, ff 68.5) | ss_cold | missed at ss_cold, pending |
| Test-mode weight ratio error (`weights.ratio_error_pct`) | at most 0.2 % | 0.0063 % | tt | met |
| Power at 10 MS/s, references excluded (`power.power_mw`) | at most 3 mW | 1.03 mW | tt | met |
| Whole stage, 64-conversion sine (`typ.residue_error_mv`) | at most 8 mV | 6.20 mV | tt | met |
| Whole stage, 16 conversions across full scale (`stage.residue_error_mv`) | at most 8 mV | 4.35 mV | ss | met |
| Output common mode after power-up (`startup.cm_error_mv`) | at most 20 mV | 5.63 mV | tt | met |
| Input-switch junction forward bias (`stage.junction_bias_v`, own row) | at most 0.3 V | 0.015 V | ff | met |
| Unit bits settled ahead of CK2D (`stage.d_margin_ns`, own row) | at least 1 ns | 2.61 ns | ss_cold | met |
| Residue settling error at 20 MS/s (`settle20.error_mv`, stretch) | at most 0.8 mV | 75.6 mV (tt 0.41) | ss_cold | missed, stretch |

The OTA bench also prints the figures behind the settling budget. They are
given below for each corner, from the same run.

| Figure | tt | ss | ss_cold | ff |
|---|---|---|---|---|
| gm (mS) | 1.18 | 1.00 | 1.35 | 1.35 |
| Loaded unity-gain frequency (MHz) | 352 | 282 | 616 | 430 |
| Slew current a side (uA) | 35.8 | 35.6 | 34.7 | 36.2 |
| Output common mode at the operating point (V) | 0.907 | 0.862 | 0.860 | 0.961 |

Rows that are not met or not built yet are listed in `signoff/pending`, which
`make check` prints. The real-number model, the calibration bench, the
controller's logic bench, reset test and OpenROAD flow, the drawn MDAC core
and the planted faults are not built yet. The design review and its coverage
are in `doc/design_review.rst`, and every design failure met with its cause
and fix in `doc/design_notes.rst`.

## 3. Use

The two commands below need the tools of section 4 and `PDK_ROOT` set to the
folder that holds `sky130A`.

| Command | What it does |
|---|---|
| `make typ` | Runs the whole stage on transistors at typical for 64 conversions of a 1.6 Vpp sine and prints its figures. |
| `make check` | Builds the controller netlist, runs the measurement tests, runs `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. This is the test command that CI runs. |
| `make testmode CAP=3` | Runs the stage in test mode at typical and prints the weight of unit 3 and its fraction of all weights. |

## 4. Tools

The project needs the tools below. They are those of the machine image the
project is built on, and `.ci/run` installs the Debian packages among them.

| Tool | Used for |
|---|---|
| `signoff` | The project's sign-off. `signoff run signoff/rumdac.toml` runs every bench at its corners and judges each figure against the locked limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 | Every bench. |
| Yosys with read_slang | Synthesis of the controller to sky130_fd_sc_hd. |
| tclsh 8.6 with tcllib (Debian `tcl`, `tcllib`) | Measurement code, its tests, the controller's SPICE netlist and the sub-ADC bench. |
| SKY130 PDK (`sky130A` under `PDK_ROOT`) | Device models and standard cells. |

## 5. Run Times

The CPU times below are single-thread times of one run of each bench at one
corner, the user time that the shell's `time` reported around `signoff sim
... --corner tt` (ss for subadc). The settle, weights, power and startup
times were taken before the last change to the top-plate switches and the
CMFB, and the others on the netlists of this release. A bench runs once for
each corner of its row, and subadc once for each of its 20 mismatch samples.

| Bench | Corners, samples | CPU time of one run |
|---|---|---|
| ota | 4 | 1.3 min |
| settle | 4 | 9.9 min |
| settle20 | 4 | 13.1 min |
| subadc | ss, ff x 10 | 2.9 min |
| sfdr | 4 | 23.5 min at tt, over 30 min at ss_cold |
| weights | tt | 5.6 min |
| power | tt | 1.7 min |
| typ | tt | 8.2 min |
| stage | 4 | 2.4 min |
| startup | 4 | 1.4 min |

Sign-off run 2 took 43 minutes of wall time and 304 CPU minutes on 8 cores.
The tool runs benches, corners and samples in parallel, so the slowest sfdr
corner sets the wall time. A first whole CI run on a clean clone (`.ci/run`,
8 cores) had every bench done after 52 minutes but sfdr at ff, which had
run 31 minutes by then. That run was stopped once sfdr at ss_cold had
missed its row, and the list of open rows was corrected before the CI run
of this release.
