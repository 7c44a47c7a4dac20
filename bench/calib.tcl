# ----------------------------------------------------------------------
# calib.tcl   INL before and after test-mode calibration
# ----------------------------------------------------------------------
# Run by signoff as a command bench, once a corner and mismatch sample.
# Test mode on the mismatched stage measures the eight unit weights, and
# the same loaded deck gives every unit's and Cf's drawn capacitance. The
# model, built on those capacitances and on the OTA of the same sample,
# converts a dense ramp, decoded once with the measured weights and once
# with nominal ones. The residue and comparator offsets are left at zero:
# an offset shifts every code alike, and the correction range absorbs a
# comparator's, so neither enters the INL. INL is a static figure, so the
# ramp runs without noise.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench blocks.tcl]
source [file join $root model model.tcl]
source [file join $root measure inl.tcl]
source [file join $root measure weights.tcl]

# Sixteen ramp points a 10-bit code
set points 16384

table::main {
    set folder [blocks::start]

    # Transistor runs of this sample
    set rows [blocks::weights $folder calib_env.sp xmdac]
    set ota [blocks::ota $folder]

    set caps [dict create]
    set weights {}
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
        lappend weights [expr {[dict get $row out_a] - [dict get $row out_b]}]
        set vref [dict get $row vref]
    }
    set parameters [blocks::parameters $caps $ota {0 0 0 0 0 0} [dict create residue_offset 0.0 beta [dict get $ota beta]]]
    dict set parameters noise_rms 0.0

    # Ramp through the model
    set model_folder [file join $folder model]
    model::compile $model_folder
    set parameter_file [file join $folder model_parameters.txt]
    model::write_parameters $parameter_file $parameters
    set ramp [model::ramp $model_folder $parameter_file $vref $weights $points]

    # The ramp runs 3 % past full scale at each end. A stage whose weights
    # do not follow its capacitors loses more codes at the ends than its
    # gain error would, and still gets a figure.
    set calibrated [inl::linearity [dict get $ramp measured] 64]
    set uncalibrated [inl::linearity [dict get $ramp nominal] 64]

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

    foreach unit {0 1 2 3 4 5 6 7} weight $weights {
        table::figure weight_${unit}_mv [expr {-1e3 * $weight}]
    }
    table::figure dnl_cal_lsb [dict get $calibrated dnl]
    table::figure inl_cal_lsb [dict get $calibrated inl]
    table::figure inl_uncal_lsb [dict get $uncalibrated inl]
}
