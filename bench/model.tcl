# ----------------------------------------------------------------------
# model.tcl   Real-number model against the transistor stage
# ----------------------------------------------------------------------
# Run by signoff as a command bench, once a corner. The block runs give
# the model its parameters at this corner, the whole stage (extracted
# core) is run at sixteen DC inputs, and the model converts the same
# inputs. The slew rate and time constants are fitted on the core's
# full-scale step at 20 MS/s and judged on two smaller steps that the fit
# does not see. The 20 MS/s SNDR runs the model alone with the ideal back
# end, and its noise is an estimate from .noise (noise_uv).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench blocks.tcl]
source [file join $root model model.tcl]
source [file join $root measure sndr.tcl]

# Front block: three warm-up conversions, zero input at codes 3, 2 and 4,
# then one input a code with its residue near zero
set front {{0 3} {0 3} {0 3} {0 3} {0 2} {0 4} {-0.7 0} {-0.4 1} {-0.2 2} {0.2 4} {0.4 5} {0.7 6}}

# Inputs 50 mV or more from every input of the front block, so the
# comparison does not rest on the fitted table's own points, and 20 mV or
# more from every threshold (+-99, +-298 and +-497 mV at the measured Vref)
# once the comparator offsets are added
set inputs {-0.78 -0.62 -0.55 -0.45 -0.35 -0.25 -0.15 -0.05 0.05 0.15 0.25 0.35 0.45 0.55 0.62 0.78}

# Settling steps with the codes the controller takes: full scale (0.77 V
# residue) for the fit, then about half (-0.37 V) and a quarter (0.21 V)
set fit_step  {0.79 6}
set held_out  {{-0.69 0} {0.45 5}}

# Solver tolerance of the transistor runs. At tt the 16 stage residues
# moved by 0.042 mV at most between 3e-4 and 1e-4, and by 0.114 mV at the
# default 1e-3.
set reltol 3e-4

# The settling steps are judged to 0.3 mV. At tt their residues moved by
# 0.016 mV at most between 1e-4 and 3e-5 (at the same cost), by 0.051 mV
# between 3e-4 and 1e-4, and by 0.019 mV between a largest time step of
# 0.5 ns and 0.1 ns.
set settle_reltol 1e-4

# Coherent record at 20 MS/s, -1 dBFS near Nyquist
set samples   1024
set cycles    467
set amplitude 0.891

# Settling that ends inside the first picosecond, for the model's targets
set settled {tau 1e-12 slew 1e15 tail 0.0 tail_tau 1e-12}

table::main {
    set folder [blocks::start]

    # Block runs
    set ota [blocks::ota $folder static]
    set offsets [blocks::offsets $folder]
    set stage [blocks::stage $folder $inputs $reltol]
    set caps [dict get $stage caps]
    set fit [blocks::front_fit $caps $ota [blocks::front $folder $front $reltol]]
    set steps [blocks::settle $folder [concat [list $fit_step] $held_out] $settle_reltol]

    set model_folder [file join $folder model]
    model::compile $model_folder

    # Slew and time constants from the full-scale step, towards the
    # model's own settled residue
    set step_vref 0.0
    foreach step $steps {
        set step_vref [expr {$step_vref + [dict get $step vref] / [llength $steps]}]
        if {abs([dict get $step window] - 19.5e-9) > 0.05e-9} {
            table::fail "the core's amplify window is [format %.2f [expr {1e9 * [dict get $step window]}]] ns, the model's 19.5 ns"
        }
    }
    set static_file [file join $folder model_parameters_settled.txt]
    model::write_parameters $static_file [dict replace [blocks::parameters $caps $ota $offsets $fit $settled] noise_rms 0.0]
    set targets [model::residues $model_folder $static_file $step_vref [lmap step $steps {dict get $step vin}] 20]
    set settled_error [blocks::settle_error $steps $targets]
    set target [dict get [lindex $targets 0] vres]
    set settling [blocks::settle_fit $target [dict get [lindex $steps 0] wave]]
    set parameters [blocks::parameters $caps $ota $offsets $fit $settling]

    # Model against the held-out steps
    set quiet_file [file join $folder model_parameters_noiseless.txt]
    model::write_parameters $quiet_file [dict replace $parameters noise_rms 0.0]
    set predicted [model::residues $model_folder $quiet_file $step_vref [lmap step $steps {dict get $step vin}] 20]
    set settle_error [blocks::settle_error [lrange $steps 1 end] [lrange $predicted 1 end]]
    set fit_error [blocks::settle_error [lrange $steps 0 0] [lrange $predicted 0 0]]
    set model_step_error [blocks::settle_error $predicted $targets]

    set channel [open model_settle20.dat w]
    puts $channel "vin code vres_transistor vres_model vres_settled"
    foreach step $steps result $predicted target_row $targets {
        puts $channel [format "%.3f %d %.6f %.6f %.6f" [dict get $step vin] [dict get $step code] \
            [dict get $step vres] [dict get $result vres] [dict get $target_row vres]]
    }
    close $channel
    set channel [open model_settle20_wave.dat w]
    puts $channel "time_ns vres_transistor vres_model"
    foreach pair [dict get [lindex $steps 0] wave] {
        lassign $pair time volts
        puts $channel [format "%.2f %.6f %.6f" [expr {1e9 * $time}] $volts [blocks::amplified $target $time $settling]]
    }
    close $channel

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

    # Model at the same inputs, without its sampled noise, because the
    # transistor runs are noiseless
    set parameter_file [file join $folder model_parameters.txt]
    model::write_parameters $parameter_file $parameters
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
    table::figure settle20_residue_error_mv [expr {1e3 * $settle_error}]
    table::figure settle20_fit_error_mv [expr {1e3 * $fit_error}]
    table::figure settle20_step_error_mv [expr {1e3 * $settled_error}]
    table::figure settle20_model_step_error_mv [expr {1e3 * $model_step_error}]
    table::figure sndr_20msps_db [dict get $spectrum sndr_db]
    table::figure ota_gain_mid_db [dict get $ota gain_mid_db]
    table::figure tau_ns [expr {1e9 * [dict get $settling tau]}]
    table::figure slew_v_per_us [expr {1e-6 * [dict get $settling slew]}]
    table::figure tail [dict get $settling tail]
    table::figure tail_tau_ns [expr {1e9 * [dict get $settling tail_tau]}]
    table::figure beta [dict get $parameters beta]
    table::figure residue_offset_mv [expr {1e3 * [dict get $parameters residue_offset]}]
    table::figure noise_uv [expr {1e6 * [dict get $parameters noise_rms]}]
    for {set index 0} {$index < 6} {incr index} {
        table::figure comparator_offset${index}_mv [expr {1e3 * [lindex $offsets $index]}]
    }
}
