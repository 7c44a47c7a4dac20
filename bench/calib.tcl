# ----------------------------------------------------------------------
# calib.tcl   INL before and after test-mode calibration
# ----------------------------------------------------------------------
# The model takes its parameters from block runs of the same sample, as
# the model bench does, so its unit steps follow the drawn core. The
# comparator offsets are left at zero, because the correction range
# absorbs them, and the ramp runs without noise.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench blocks.tcl]
source [file join $root model model.tcl]
source [file join $root measure inl.tcl]
source [file join $root measure weights.tcl]

namespace eval calib {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Front block as the model bench runs it: three warm-up conversions,
    # zero input at codes 3, 2 and 4, then one input a code
    variable front {{0 3} {0 3} {0 3} {0 3} {0 2} {0 4} {-0.7 0} {-0.4 1} {-0.2 2} {0.2 4} {0.4 5} {0.7 6}}
    variable reltol 3e-4

    # Sixteen ramp points a 10-bit code
    variable points 16384

    # Differential input of the test-mode runs, as calib_env.sp holds it
    variable test_vin 0.1

    # Test-mode run: the conversion that reads unit 0, and the largest
    # step. At ss on mismatch sample 1 every weight moved by under 0.01 %
    # against unit 0 read in conversion 7 with 0.5 ns steps, and by 0.03 %
    # (unit 0) with unit 0 read in conversion 3.
    variable first 5
    variable step  2n
}

# ----------------------------------------------------------------------
# Test-mode weights of the stage
# ----------------------------------------------------------------------
# Unit s is read in conversions first+2s (phase a) and first+1+2s (phase
# b) of calib_env.sp, on the outputs 0.2 ns before CK2 falls. Each unit's
# capacitance is read from the same loaded deck, and Vref is the pin
# difference at the end of the last amplify phase.

proc calib::weights {parent first step} {
    variable root
    set folder [blocks::folder $parent weights]
    set units [blocks::units]
    set stop [expr {1 + 100 * ($first + 16)}]
    set deck [blocks::deck "calib: test-mode weight of every MDAC unit"]
    lappend deck ".options klu" ".param first=$first"
    lappend deck ".include [file join $root bench calib_env.sp]"
    lappend deck .control "save vresp vresn phase vdd vrefp vrefn"
    lappend deck "tran 0.5n ${stop}n 0 $step"
    lappend deck "meas tran vdd_v find v(vdd) at=1n" "let half = vdd_v / 2"
    set end [expr {$stop - 3.2}]
    lappend deck "meas tran vrefp_v find v(vrefp) at=${end}n" "meas tran vrefn_v find v(vrefn) at=${end}n"
    lappend deck "let vref = vrefp_v - vrefn_v"
    lappend deck "let cfp = [mim::expression $units fp xmdac]" "let cfn = [mim::expression $units fn xmdac]"
    lappend deck {echo "unit phase_a phase_b out_a out_b csp csn cfp cfn vref" > weights.dat}

    for {set unit 0} {$unit < 8} {incr unit} {
        set start [expr {1 + ($first + 2 * $unit) * 100}]
        set phase_a [expr {$start + 50}]
        set phase_b [expr {$phase_a + 100}]
        set out_a [expr {$start + 96.8}]
        set out_b [expr {$out_a + 100}]
        lappend deck "unlet pa pb opa ona opb onb"
        lappend deck "meas tran opa find v(vresp) at=${out_a}n" "meas tran ona find v(vresn) at=${out_a}n"
        lappend deck "meas tran opb find v(vresp) at=${out_b}n" "meas tran onb find v(vresn) at=${out_b}n"
        lappend deck "meas tran pa find v(phase) at=${phase_a}n" "meas tran pb find v(phase) at=${phase_b}n"
        lappend deck "let phase_a = pa gt half" "let phase_b = pb gt half"
        lappend deck "let out_a = opa - ona" "let out_b = opb - onb"
        lappend deck "let csp = [mim::expression $units p$unit xmdac]" "let csn = [mim::expression $units n$unit xmdac]"
        lappend deck "echo \"$unit \$&phase_a \$&phase_b \$&out_a \$&out_b \$&csp \$&csn \$&cfp \$&cfn \$&vref\" >> weights.dat"
    }
    lappend deck .endc .end
    set rows [blocks::table_run $folder weights $deck weights.dat {unit phase_a phase_b out_a out_b csp csn cfp cfn vref}]
    if {[llength $rows] != 8} {
        table::fail "weights.dat holds [llength $rows] units, not 8"
    }
    return $rows
}

# ----------------------------------------------------------------------
# Measured weights against the model's
# ----------------------------------------------------------------------
# Table lines of each unit's two weights and their difference in %, and
# the difference of largest magnitude with its sign

proc calib::compare {measured modelled} {
    if {[llength $measured] != 8 || [llength $modelled] != 8} {
        table::fail "[llength $measured] measured and [llength $modelled] model weights, not 8 of each"
    }
    set lines [list "unit weight_mv model_weight_mv error_pct"]
    set worst 0.0
    foreach unit {0 1 2 3 4 5 6 7} weight $measured model_weight $modelled {
        if {![regexp {^[-+0-9.eE]+$} "$weight$model_weight"] || ![string is double -strict $weight]
                || ![string is double -strict $model_weight] || !($model_weight > 0.0)} {
            table::fail "unit $unit has weight '$weight' against the model's '$model_weight'"
        }
        set error [expr {100.0 * ($weight / $model_weight - 1.0)}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
        lappend lines [format "%d %.4f %.4f %.4f" $unit [expr {1e3 * $weight}] [expr {1e3 * $model_weight}] $error]
    }
    return [dict create lines $lines worst $worst]
}

# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

proc calib::bench {} {
    variable front
    variable reltol
    variable points
    variable test_vin
    variable first
    variable step
    set folder [blocks::start]

    # Test-mode weights of this sample
    set rows [calib::weights $folder $first $step]
    set caps [dict create]
    set measured {}
    set vref 0.0
    foreach row $rows {
        weights::check_phases $row
        set unit [expr {int([dict get $row unit])}]
        dict set caps p$unit [dict get $row csp]
        dict set caps n$unit [dict get $row csn]
        dict set caps fp [dict get $row cfp]
        dict set caps fn [dict get $row cfn]
        # The back end adds half a weight for a high unit, so it takes the
        # residue drop as the unit goes high, Vres(a) - Vres(b). The model's
        # back end reads the OTA's outputs, so the weights are read there
        # too: the bench's next-stage sampler adds a kick that grows with
        # the residue and lowered a held weight by 0.37 % at ss.
        lappend measured [expr {[dict get $row out_a] - [dict get $row out_b]}]
        set vref [dict get $row vref]
    }

    # Model parameters as the model bench finds them
    set ota [blocks::ota $folder]
    set fit [blocks::front_fit $caps $ota [blocks::front $folder $front $reltol]]
    set parameters [blocks::parameters $caps $ota {0 0 0 0 0 0} $fit]
    dict set parameters noise_rms 0.0

    set model_folder [file join $folder model]
    model::compile $model_folder
    set parameter_file [file join $folder model_parameters.txt]
    model::write_parameters $parameter_file $parameters

    # Measured weights beside the model's own
    set modelled [model::test_weights $model_folder $parameter_file $vref $test_vin]
    set comparison [compare $measured $modelled]
    table::write_lines calib_weights.dat [dict get $comparison lines]

    # Ramp through the model
    set ramp [model::ramp $model_folder $parameter_file $vref $measured $points]

    # The INL is taken over the codes reached and the codes lost at the
    # ends have their own row, so a stage that stops short of the range
    # still prints an INL and a fault shows in the INL row instead of
    # ending the bench
    set reached [inl::coverage [dict get $ramp measured]]
    set calibrated [inl::linearity [dict get $ramp measured] [dict get $reached end_lost]]
    set uncalibrated [inl::linearity [dict get $ramp nominal] [dict get [inl::coverage [dict get $ramp nominal]] end_lost]]

    # The same ramp decoded with the model's own weights, which are exact
    # for the model, shows what the back end's resolution leaves
    set exact_codes [dict get [model::ramp $model_folder $parameter_file $vref $modelled $points] measured]
    set exact [inl::linearity $exact_codes [dict get [inl::coverage $exact_codes] end_lost]]

    # Each profile starts at its own first code, and a code that one of
    # them does not reach is written as nan
    set channel [open calib_inl.dat w]
    puts $channel "code inl_cal_lsb inl_uncal_lsb"
    for {set code 1} {$code < 1023} {incr code} {
        set values {}
        foreach result [list $calibrated $uncalibrated] {
            set index [expr {$code - [dict get $result first]}]
            set profile [dict get $result profile]
            if {$index >= 0 && $index < [llength $profile]} {
                lappend values [format %.4f [lindex $profile $index]]
            } else {
                lappend values nan
            }
        }
        puts $channel "$code [join $values { }]"
    }
    close $channel

    table::figure missing_codes [dict get $reached missing] %d
    table::figure end_codes_lost [dict get $reached end_lost] %d
    foreach unit {0 1 2 3 4 5 6 7} weight $measured {
        table::figure weight_${unit}_mv [expr {1e3 * $weight}]
    }
    table::figure weight_model_error_pct [dict get $comparison worst]
    table::figure beta [dict get $parameters beta]
    table::figure residue_offset_mv [expr {1e3 * [dict get $parameters residue_offset]}]
    table::figure dnl_cal_lsb [dict get $calibrated dnl]
    table::figure inl_cal_lsb [dict get $calibrated inl]
    table::figure inl_uncal_lsb [dict get $uncalibrated inl]
    table::figure inl_cal_model_weights_lsb [dict get $exact inl]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    table::main calib::bench
}
