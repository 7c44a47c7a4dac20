# ----------------------------------------------------------------------
# test_calibration.tcl   Test-mode calibration of the stage model
# ----------------------------------------------------------------------

set calibration_dir [file join $root build tests calibration]
set calibration_vref 0.8
set calibration_points 16384

# Ideal stage, settled well inside the amplify window
set calibration_ideal {tau 1e-10 slew 1e12 ota_e1 0 ota_e2 0 ota_e3 0 beta 0.18}

# Weights from the model's test mode, then the ramp decoded with them
proc calibration_run {name planted {shift 0}} {
    global calibration_dir calibration_vref calibration_points calibration_ideal
    set path [file join $calibration_dir $name.par]
    model::write_parameters $path [dict merge $calibration_ideal $planted]
    set weights [model::test_weights $calibration_dir $path $calibration_vref 0.1]
    set applied [concat [lrange $weights $shift end] [lrange $weights 0 [expr {$shift - 1}]]]
    set ramp [model::ramp $calibration_dir $path $calibration_vref $applied $calibration_points]
    return [dict create weights $weights measured [dict get $ramp measured] nominal [dict get $ramp nominal]]
}

case calibration_compiles {
    file exists [model::compile $calibration_dir]
}

# ----------------------------------------------------------------------
# One unit 1 % large
# ----------------------------------------------------------------------

# Unit 3 reads 1 % above the rest, 8 mV at Vref 0.8 V
case calibration_planted_weight {
    set run [calibration_run planted {cs_p3 50.5e-15 cs_n3 50.5e-15}]
    set ::calibration_planted $run
    set weights [dict get $run weights]
    set ok [near [lindex $weights 3] 0.808 1e-6]
    foreach unit {0 1 2 4 5 6 7} {
        set ok [expr {$ok && [near [lindex $weights $unit] 0.8 1e-6]}]
    }
    set ok
}

refuses calibration_test_mode_bad_input {
    model::test_weights $calibration_dir [file join $calibration_dir planted.par] 0.8 high
}

refuses calibration_test_mode_no_parameters {
    model::test_weights $calibration_dir [file join $calibration_dir no_such.par] 0.8 0.1
}

case calibration_planted_inl {
    set calibrated [inl::linearity [dict get $::calibration_planted measured]]
    set uncalibrated [inl::linearity [dict get $::calibration_planted nominal]]
    set ::calibration_uncalibrated_inl [dict get $uncalibrated inl]
    expr {[dict get $calibrated inl] < 0.5 && [dict get $uncalibrated inl] > 0.5
          && [dict get $calibrated missing] == 0}
}

# The same weights one unit over must do worse than none
case calibration_wrong_units {
    set run [calibration_run shifted {cs_p3 50.5e-15 cs_n3 50.5e-15} 1]
    set shifted [inl::linearity [dict get $run measured]]
    expr {[dict get $shifted inl] > $::calibration_uncalibrated_inl}
}

# ----------------------------------------------------------------------
# Every unit 6 % small
# ----------------------------------------------------------------------
# The weights follow the units, so the calibrated output is linear but
# reaches codes 23 to 1000 alone. The INL taken over the codes reached, as
# calib takes it, reads 0.2 LSB, so only the end count can fail.

case calibration_small_units_lose_ends {
    set small {}
    foreach side {p n} {
        for {set unit 0} {$unit < 8} {incr unit} {
            dict set small cs_$side$unit 47e-15
        }
    }
    set run [calibration_run small $small]
    set ::calibration_small $run
    set reached [inl::coverage [dict get $run measured]]
    set reached_inl [inl::linearity [dict get $run measured] [dict get $reached end_lost]]
    expr {[dict get $reached end_lost] == 23 && [dict get $reached low] == 23 && [dict get $reached high] == 1000
          && [dict get $reached missing] == 0 && [dict get $reached_inl inl] < 0.5}
}

refuses calibration_small_units_fail {
    inl::linearity [dict get $::calibration_small measured]
}

# Decoded with nominal weights, the same stage skips codes at every
# transition of the sub-ADC (36 in all)
case calibration_small_units_nominal_missing {
    expr {[dict get [inl::coverage [dict get $::calibration_small nominal]] missing] > 6}
}

# ----------------------------------------------------------------------
# Measured weights against the model's
# ----------------------------------------------------------------------

source [file join $root bench calib.tcl]

case calibration_compare_equal {
    set weights {0.80 0.79 0.81 0.80 0.80 0.80 0.80 0.80}
    set result [calib::compare $weights $weights]
    expr {[dict get $result worst] == 0.0 && [llength [dict get $result lines]] == 9}
}

# Unit 5 reads 1 % high, unit 2 0.5 % low: the worst keeps its sign
case calibration_compare_worst {
    set modelled [lrepeat 8 0.8]
    set measured [lreplace [lreplace $modelled 5 5 0.808] 2 2 0.796]
    set result [calib::compare $measured $modelled]
    set row [lindex [dict get $result lines] 6]
    expr {[near [dict get $result worst] 1.0 1e-9] && [lindex $row 0] == 5 && [near [lindex $row 3] 1.0 1e-4]}
}

refuses calibration_compare_seven {
    calib::compare [lrepeat 7 0.8] [lrepeat 8 0.8]
}

refuses calibration_compare_zero_model_weight {
    calib::compare [lrepeat 8 0.8] [lreplace [lrepeat 8 0.8] 3 3 0.0]
}

refuses calibration_compare_not_a_number {
    calib::compare [lreplace [lrepeat 8 0.8] 1 1 nan] [lrepeat 8 0.8]
}

# ----------------------------------------------------------------------
# Planted unit in a copy of the extracted core
# ----------------------------------------------------------------------

source [file join $root bench calplant.tcl]

proc calplant_case {} {
    return [calplant::slurp [file join $::cases mim_extracted.sp]]
}

case calplant_grows_unit_3 {
    set text [calplant_case]
    set planted [calplant::plant $text 3 1.1]
    set grown {}
    foreach line [split $planted "\n"] {
        if {[regexp {w=5\.33500 l=5\.33500} $line]} {
            lappend grown [lindex $line 0]
        }
    }
    set units [mim::units $planted]
    expr {$grown eq {x7 x12} && [regexp -line {^x9 sump bp5 sky130_fd_pr__cap_mim_m3_1 +w=4.85 l=4.85$} $planted]
          && [dict get $units p3 instances] eq {x7} && [regexp -line {^x0 .* w=4.85 l=4.85$} $planted]}
}

refuses calplant_unit_not_found {
    calplant::plant [regsub -line {^x12 .*$} [calplant_case] {}] 3 1.1
}

refuses calplant_unit_without_size {
    calplant::plant [regsub -line {^(x7 sump bp3 sky130_fd_pr__cap_mim_m3_1) .*$} [calplant_case] {\1}] 3 1.1
}

case calplant_weight_high {
    set figures [dict create]
    for {set unit 0} {$unit < 8} {incr unit} {
        dict set figures weight_${unit}_mv [expr {$unit == 3 ? 808.0 : 800.0}]
    }
    near [calplant::weight_high_pct $figures 3] 1.0 1e-9
}

refuses calplant_weight_missing {
    calplant::weight_high_pct {weight_0_mv 800} 3
}
