# ----------------------------------------------------------------------
# test_model.tcl   Stage model, back end and conversion driver
# ----------------------------------------------------------------------

set model_dir [file join $root build tests model]

# Ideal stage: no OTA error, settled well inside the amplify window
set settled {tau 1e-10 slew 1e12 ota_e1 0 ota_e2 0 ota_e3 0}

proc model_parameters {name parameters} {
    set path [file join $::model_dir $name]
    model::write_parameters $path $parameters
    return $path
}

case model_compiles {
    file exists [model::compile $model_dir]
}

# ----------------------------------------------------------------------
# Residue
# ----------------------------------------------------------------------

case model_residue_ideal {
    # Vref 0.79 V puts the thresholds at +-98.75, +-296.25 and +-493.75 mV
    set inputs {-0.7 -0.4 -0.2 0.02 0.2 0.4 0.7}
    set codes  {0 1 2 3 4 5 6}
    set result [model::residues $model_dir [model_parameters ideal.par $settled] 0.79 $inputs]
    set ok [expr {[llength $result] == 7}]
    foreach row $result vin $inputs code $codes {
        set ideal [expr {4.0 * $vin - ($code - 3) * 0.79}]
        set ok [expr {$ok && [dict get $row code] == $code && [near [dict get $row vres] $ideal 1e-4]}]
    }
    set ok
}

case model_planted_unit {
    # Unit 3 is 1 % large, so its gain is 0.505 and the residue moves by
    # 0.005 (vin - Vref) with the unit high (vin 0.25 V, -2.7 mV) and by
    # 0.005 (vin + Vref) with it low (vin -0.25 V, +2.7 mV)
    set planted [dict merge $settled {cs_p3 50.5e-15 cs_n3 50.5e-15}]
    set inputs {0.25 -0.25}
    set base [model::residues $model_dir [model_parameters ideal.par $settled] 0.79 $inputs]
    set moved [model::residues $model_dir [model_parameters planted.par $planted] 0.79 $inputs]
    set high [expr {[dict get [lindex $moved 0] vres] - [dict get [lindex $base 0] vres]}]
    set low [expr {[dict get [lindex $moved 1] vres] - [dict get [lindex $base 1] vres]}]
    expr {[near $high -2.7e-3 1e-6] && [near $low 2.7e-3 1e-6]}
}

case model_partial_settling {
    # A 0.2 V residue reaches 0.2 (1 - exp(-45.5 / 10)) in the 10 MS/s window
    set slow [dict merge $settled {tau 10e-9}]
    set result [model::residues $model_dir [model_parameters slow.par $slow] 0.8 {0.05}]
    near [dict get [lindex $result 0] vres] [expr {0.2 * (1.0 - exp(-4.55))}] 1e-6
}

# At 20 MS/s the amplify window is 19.5 ns. Input 0.05 V at Vref 0.8 V
# makes a residue step of 0.2 V with code 3.
proc window_residue {name parameters} {
    set result [model::residues $::model_dir [model_parameters $name $parameters] 0.8 {0.05} 20]
    return [dict get [lindex $result 0] vres]
}

case model_slewing_then_settling {
    # Slewing at 10 V/us to within slew * tau = 20 mV takes 18 ns, which
    # leaves 1.5 ns of settling with tau 2 ns
    set vres [window_residue slewing.par [dict merge $settled {tau 2e-9 slew 10e6}]]
    near $vres [expr {0.2 - 0.02 * exp(-0.75)}] 1e-6
}

case model_slewing_throughout {
    # At 5 V/us the 19.5 ns window ends while the output still slews
    set vres [window_residue slew_only.par [dict merge $settled {tau 2e-9 slew 5e6}]]
    near $vres [expr {5e6 * 19.5e-9}] 1e-6
}

case model_tail {
    # A tenth of the step settles with 10 ns, the rest at once
    set vres [window_residue tail.par [dict merge $settled {tail 0.1 tail_tau 10e-9}]]
    near $vres [expr {0.2 * (1.0 - 0.1 * exp(-1.95))}] 1e-6
}

case model_tail_slewing {
    # The 180 mV fast part slews for 16 ns at 10 V/us, then settles for
    # 3.5 ns with tau 2 ns, while 20 mV settles with 8 ns
    set vres [window_residue tail_slew.par [dict merge $settled {tau 2e-9 slew 10e6 tail 0.1 tail_tau 8e-9}]]
    near $vres [expr {0.18 - 0.02 * exp(-1.75) + 0.02 * (1.0 - exp(-19.5 / 8.0))}] 1e-6
}

refuses model_tail_out_of_range {
    window_residue tail_range.par [dict merge $settled {tail 1.5}]
}

refuses model_residue_rate {
    model::residues $model_dir [model_parameters ideal.par $settled] 0.8 {0.1} 15
}

# ----------------------------------------------------------------------
# Ramp and sine through the back end
# ----------------------------------------------------------------------

case model_ramp_nominal {
    set nominal {tau 4e-9 slew 1e8 beta 0.18}
    set ramp [model::ramp $model_dir [model_parameters nominal.par $nominal] 0.8 {} 16000]
    set result [inl::linearity [dict get $ramp measured]]
    expr {[llength [dict get $ramp vin]] == 16000 && [dict get $ramp measured] eq [dict get $ramp nominal]
          && [dict get $result inl] < 0.1 && [dict get $result dnl] < 0.15}
}

case model_ramp_calibrated {
    # Unit 3 is 1/64 large and unit 4 1/64 small, weights of exactly 130 and
    # 126 back-end LSBs (Vref/256) against 128. Their sum is nominal, so the
    # back end's gain correction is 1 and calibration leaves no fractional
    # step. Uncalibrated, the output falls back 2 LSB where comparator 2
    # trips.
    set planted [dict merge $settled {cs_p3 50.78125e-15 cs_n3 50.78125e-15 cs_p4 49.21875e-15 cs_n4 49.21875e-15}]
    set weights [lreplace [lrepeat 8 0.8] 3 4 0.8125 0.7875]
    set ramp [model::ramp $model_dir [model_parameters planted64.par $planted] 0.8 $weights 16000]
    set calibrated [inl::linearity [dict get $ramp measured]]
    set uncalibrated [inl::linearity [dict get $ramp nominal]]
    expr {[dict get $calibrated inl] < 0.1 && [dict get $uncalibrated inl] > 0.5}
}

case model_sine_ideal {
    # 0.79 V of a 0.8 V full scale is -0.11 dBFS
    set codes [model::sine $model_dir [model_parameters ideal.par $settled] 0.8 20 1024 101 0.79]
    expr {[llength $codes] == 1024 && [near [sndr::sndr_db $codes 101] 61.85 0.5]}
}

case model_sine_rate {
    # tau 4 ns leaves about 2 LSB of settling error in the 19.5 ns window
    # at 20 MS/s, and none in 45.5 ns at 10 MS/s
    set path [model_parameters nominal.par {tau 4e-9 slew 1e8 beta 0.18}]
    set ten [sndr::sndr_db [model::sine $model_dir $path 0.8 10 1024 101 0.79] 101]
    set twenty [sndr::sndr_db [model::sine $model_dir $path 0.8 20 1024 101 0.79] 101]
    expr {[near $ten 61.85 0.5] && $twenty < $ten - 3.0}
}

# ----------------------------------------------------------------------
# Bad inputs
# ----------------------------------------------------------------------

refuses model_missing_parameter_file {
    model::residues $model_dir [file join $model_dir no_such.par] 0.8 {0.1}
}

refuses model_unknown_parameter {
    model::residues $model_dir [model_parameters unknown.par {tau 1e-10 gain 1000}] 0.8 {0.1}
}

refuses model_unit_out_of_range {
    model::residues $model_dir [model_parameters unit8.par {cs_p8 50e-15}] 0.8 {0.1}
}

refuses model_garbled_parameter {
    set path [file join $model_dir garbled.par]
    set channel [open $path w]
    puts $channel "tau 1e-10\nslew fast"
    close $channel
    model::residues $model_dir $path 0.8 {0.1}
}

refuses model_empty_parameter_file {
    set path [file join $model_dir empty.par]
    close [open $path w]
    model::residues $model_dir $path 0.8 {0.1}
}

refuses model_seven_weights {
    model::ramp $model_dir [model_parameters ideal.par $settled] 0.8 [lrepeat 7 0.8] 100
}

refuses model_negative_weight {
    model::ramp $model_dir [model_parameters ideal.par $settled] 0.8 [lreplace [lrepeat 8 0.8] 5 5 -0.8] 100
}

refuses model_even_cycles {
    model::sine $model_dir [model_parameters ideal.par $settled] 0.8 10 1024 100 0.79
}

refuses model_not_compiled {
    model::residues [file join $model_dir no_build] [model_parameters ideal.par $settled] 0.8 {0.1}
}

# ----------------------------------------------------------------------
# Settling fit and its judgement
# ----------------------------------------------------------------------

source [file join $root bench blocks.tcl]

# A step's waveform from the model itself, every 0.1 ns to 19.3 ns
proc model_wave {target settling} {
    set wave {}
    for {set point 0} {$point <= 193} {incr point} {
        set time [expr {$point * 0.1e-9}]
        lappend wave [list $time [blocks::amplified $target $time $settling]]
    }
    return $wave
}

case settle_mirror {
    # The bench's copy of amplified() against the model's own
    set settling {slew 10e6 tau 2e-9 tail 0.1 tail_tau 8e-9}
    set vres [window_residue mirror.par [dict merge $settled $settling]]
    near $vres [blocks::amplified 0.2 19.5e-9 $settling] 1e-9
}

case settle_fit_single {
    # Single pole: the fit finds slew and tau again and predicts a
    # quarter-scale step to 10 uV
    set truth {slew 90e6 tau 4.2e-9 tail 0.0 tail_tau 4.2e-9}
    set fit [blocks::settle_fit 0.77 [model_wave 0.77 $truth]]
    expr {[near [dict get $fit slew] 90e6 2e6] && [near [dict get $fit tau] 4.2e-9 0.05e-9]
          && [near [blocks::amplified 0.2 19.5e-9 $fit] [blocks::amplified 0.2 19.5e-9 $truth] 1e-5]}
}

case settle_fit_tail {
    # A 3.9 mV tail with 12 ns under a 2.5 ns main pole, which leaves
    # 0.2 mV of a quarter-scale step at the end of the window, is kept, and
    # that step is predicted to 10 uV
    set truth {slew 120e6 tau 2.5e-9 tail 0.005 tail_tau 12e-9}
    set fit [blocks::settle_fit 0.77 [model_wave 0.77 $truth]]
    expr {[near [dict get $fit tail] 0.005 0.001] && [near [dict get $fit tail_tau] 12e-9 2e-9]
          && [near [blocks::amplified 0.2 19.5e-9 $fit] [blocks::amplified 0.2 19.5e-9 $truth] 1e-5]}
}

case settle_fit_tail_bound {
    # A 5 % tail with 12 ns would leave 0.9 mV of a full-scale residue at
    # the 10 MS/s window, so no such point is taken and the fit keeps one
    # pole
    set truth {slew 120e6 tau 2.5e-9 tail 0.05 tail_tau 12e-9}
    set point [list [expr {log(120e6)}] [expr {log(2.5e-9)}] 0.05 [expr {log(12e-9)}]]
    set fit [blocks::settle_fit 0.77 [model_wave 0.77 $truth]]
    expr {[blocks::point_cost 0.77 [model_wave 0.77 $truth] $point] == 1e30
          && [dict get $fit tail] * 0.8 * exp(-45.5e-9 / [dict get $fit tail_tau]) <= 0.1e-3}
}

refuses settle_fit_short {
    blocks::settle_fit 0.77 [lrange [model_wave 0.77 {slew 90e6 tau 4.2e-9 tail 0.0 tail_tau 4.2e-9}] 0 20]
}

refuses settle_fit_flat {
    blocks::settle_fit 0.77 [lmap pair [model_wave 0.77 {slew 90e6 tau 4.2e-9 tail 0.0 tail_tau 4.2e-9}] {list [lindex $pair 0] 0.0}]
}

refuses settle_fit_small_step {
    blocks::settle_fit 0.02 [model_wave 0.02 {slew 90e6 tau 4.2e-9 tail 0.0 tail_tau 4.2e-9}]
}

case settle_error_worst {
    set rows [list [dict create vin -0.69 code 0 vres -0.3728] [dict create vin 0.45 code 5 vres 0.2073]]
    set results [list [dict create vin -0.69 code 0 vres -0.3731] [dict create vin 0.45 code 5 vres 0.2075]]
    near [blocks::settle_error $rows $results] 0.3e-3 1e-9
}

refuses settle_error_code {
    blocks::settle_error [list [dict create vin 0.45 code 5 vres 0.2073]] [list [dict create vin 0.45 code 4 vres 0.2073]]
}

refuses settle_error_missing {
    blocks::settle_error [list [dict create vin 0.45 code 5 vres 0.2073] [dict create vin -0.69 code 0 vres -0.37]] \
        [list [dict create vin 0.45 code 5 vres 0.2073]]
}

case settle_resample {
    # A ramp of 1 V/ns sampled at uneven points, read every 0.1 ns
    set pairs [blocks::resample {0 0.3e-9 0.35e-9 1e-9} {0 0.3 0.35 1.0} 0.1e-9 0.9e-9 0.1e-9]
    set ok [expr {[llength $pairs] == 9}]
    foreach pair $pairs {
        lassign $pair time volts
        set ok [expr {$ok && [near $volts [expr {1e9 * $time + 0.1}] 1e-9]}]
    }
    set ok
}

refuses settle_resample_outside {
    blocks::resample {0 1e-9} {0 1} 0.5e-9 1.5e-9 0.1e-9
}
