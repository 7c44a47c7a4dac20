# ----------------------------------------------------------------------
# model.tcl   Real-number model against the transistor stage
# ----------------------------------------------------------------------
# Run by signoff as a command bench, once a corner. The block runs give
# the model its parameters at this corner, the whole stage (extracted
# core) is run at sixteen DC inputs, and the model converts the same
# inputs. The 20 MS/s SNDR runs the model alone with the ideal back end,
# and its noise is an estimate from .noise (noise_uv).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench blocks.tcl]
source [file join $root model model.tcl]
source [file join $root measure sndr.tcl]

# Front block: three warm-up conversions, zero input at codes 3, 2 and 4,
# then one input a code with its residue near zero
set front {{0 3} {0 3} {0 3} {0 3} {0 2} {0 4} {-0.7 0} {-0.4 1} {-0.2 2} {0.2 4} {0.4 5} {0.7 6}}

# Inputs, each 20 mV or more from every threshold (+-99, +-298 and
# +-497 mV at the measured Vref) once the comparator offsets are added
set inputs {-0.78 -0.70 -0.62 -0.55 -0.45 -0.38 -0.22 -0.15 -0.05 0.05 0.15 0.22 0.38 0.45 0.62 0.78}

# Solver tolerance of the transistor runs. At tt the 16 stage residues
# moved by 0.042 mV at most between 3e-4 and 1e-4, and by 0.114 mV at the
# default 1e-3.
set reltol 3e-4

# Coherent record at 20 MS/s, -1 dBFS near Nyquist
set samples   1024
set cycles    467
set amplitude 0.891

table::main {
    set folder [blocks::start]

    # Block runs
    set ota [blocks::ota $folder]
    set offsets [blocks::offsets $folder]
    set stage [blocks::stage $folder $inputs $reltol]
    set fit [blocks::front_fit [dict get $stage caps] $ota [blocks::front $folder $front $reltol]]
    set parameters [blocks::parameters [dict get $stage caps] $ota $offsets $fit]

    # Inputs against the thresholds
    set rows [dict get $stage rows]
    set vref 0.0
    foreach row $rows {
        set vref [expr {$vref + [dict get $row vref] / [llength $rows]}]
    }
    set nearest 1.0
    foreach row $rows {
        for {set index 0} {$index < 6} {incr index} {
            set threshold [expr {$vref * (2 * $index - 5) / 8.0 + [lindex $offsets $index]}]
            set nearest [expr {min($nearest, abs([dict get $row vin] - $threshold))}]
        }
    }
    if {$nearest < 0.020} {
        table::fail "an input lies [format %.1f [expr {1e3 * $nearest}]] mV from a threshold"
    }

    # Model at the same inputs
    set model_folder [file join $folder model]
    model::compile $model_folder
    # The transistor runs are noiseless, so the residues are compared
    # without the model's sampled noise
    set parameter_file [file join $folder model_parameters.txt]
    model::write_parameters $parameter_file $parameters
    set quiet_file [file join $folder model_parameters_noiseless.txt]
    model::write_parameters $quiet_file [dict replace $parameters noise_rms 0.0]
    set vins [lmap row $rows {dict get $row vin}]
    set results [model::residues $model_folder $quiet_file $vref $vins]

    set channel [open model_residue.dat w]
    puts $channel "vin vref code_transistor vres_transistor code_model vres_model"
    set worst 0.0
    set differ 0
    foreach row $rows result $results {
        set code [expr {int([dict get $row code])}]
        if {$code != [dict get $result code]} {
            incr differ
        }
        set error [expr {abs([dict get $row vres] - [dict get $result vres])}]
        set worst [expr {max($worst, $error)}]
        puts $channel [format "%.6f %.6f %d %.6f %d %.6f" [dict get $row vin] [dict get $row vref] \
            $code [dict get $row vres] [dict get $result code] [dict get $result vres]]
    }
    close $channel

    # 20 MS/s through the ideal back end
    set codes [model::sine $model_folder $parameter_file $vref 20 $samples $cycles [expr {$amplitude * $vref}]]
    set spectrum [sndr::analyse $codes $cycles]
    sndr::write_spectrum spectrum_20msps.dat [dict get $spectrum spectrum_dbfs]

    table::figure residue_error_mv [expr {1e3 * $worst}]
    table::figure codes_differ $differ %d
    table::figure threshold_distance_mv [expr {1e3 * $nearest}]
    table::figure sndr_20msps_db [dict get $spectrum sndr_db]
    table::figure ota_gain_mid_db [dict get $ota gain_mid_db]
    table::figure tau_ns [dict get $ota tau_ns]
    table::figure beta [dict get $parameters beta]
    table::figure residue_offset_mv [expr {1e3 * [dict get $parameters residue_offset]}]
    table::figure noise_uv [expr {1e6 * [dict get $parameters noise_rms]}]
}
