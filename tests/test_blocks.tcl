# ----------------------------------------------------------------------
# test_blocks.tcl   Model parameters from the front block
# ----------------------------------------------------------------------

source [file join $root bench blocks.tcl]

# Residue of the model's equation for a known set of parameters
proc front_row {caps ota offset beta error vin code vref} {
    set gains [blocks::gains $caps]
    set ideal [expr {$offset + [tcl::mathop::+ {*}$gains] * ($vin + $error) - [blocks::reference_term $gains $code $vref]}]
    set vres $ideal
    for {set n 0} {$n < 50} {incr n} {
        set vres [expr {$ideal - [blocks::ota_error $ota $vres] / $beta}]
    }
    return [dict create vin $vin code $code vres $vres vref $vref]
}

proc front_case {order} {
    set caps [dict create fp 105e-15 fn 104e-15]
    foreach unit {0 1 2 3 4 5 6 7} size {52 53 52.5 51 52 53.5 52 52.2} {
        dict set caps p$unit [expr {$size * 1e-15}]
        dict set caps n$unit [expr {($size + 0.3) * 1e-15}]
    }
    set ota {ota_e1 3.4e-4 ota_e2 1e-6 ota_e3 5e-5}
    set errors {-0.7 2.1e-4 -0.4 2.0e-4 -0.2 1.3e-4 0.2 -1.0e-4 0.4 -1.7e-4 0.7 -1.8e-4}
    set rows {}
    foreach {vin code} {0 3 0 2 0 4 -0.7 0 -0.4 1 -0.2 2 0.2 4 0.4 5 0.7 6} {
        set error [expr {$vin == 0 ? 0.0 : [dict get $errors $vin]}]
        lappend rows [front_row $caps $ota -0.9e-3 0.156 $error $vin $code 0.795]
    }
    if {$order eq "reversed"} {
        set rows [lreverse $rows]
    }
    set fit [blocks::front_fit $caps $ota $rows]
    set ok [expr {[near [dict get $fit residue_offset] -0.9e-3 1e-9] && [near [dict get $fit beta] 0.156 1e-6]}]
    set index 0
    foreach {vin error} {-0.7 2.1e-4 -0.4 2.0e-4 -0.2 1.3e-4 0 0 0.2 -1.0e-4 0.4 -1.7e-4 0.7 -1.8e-4} {
        set ok [expr {$ok && [near [dict get $fit input_point$index] $vin 1e-12]
                      && [near [dict get $fit input_error$index] $error 1e-9]}]
        incr index
    }
    return $ok
}

case front_fit_known {
    front_case forward
}

case front_fit_reversed {
    front_case reversed
}

refuses front_fit_one_zero {
    set caps [dict create fp 1e-13 fn 1e-13]
    foreach unit {0 1 2 3 4 5 6 7} {
        dict set caps p$unit 5e-14
        dict set caps n$unit 5e-14
    }
    blocks::front_fit $caps {ota_e1 3e-4 ota_e2 0 ota_e3 0} [list [dict create vin 0 code 3 vres 0 vref 0.8] [dict create vin 0.2 code 4 vres 0 vref 0.8]]
}

# A residue that grows with the OTA's error is no negative feedback
refuses front_fit_no_feedback {
    set caps [dict create fp 1e-13 fn 1e-13]
    foreach unit {0 1 2 3 4 5 6 7} {
        dict set caps p$unit 5e-14
        dict set caps n$unit 5e-14
    }
    set rows {}
    foreach {code vres} {3 0 2 0.801 4 -0.801} {
        lappend rows [dict create vin 0 code $code vres $vres vref 0.8]
    }
    blocks::front_fit $caps {ota_e1 3e-4 ota_e2 0 ota_e3 0} $rows
}
