# ----------------------------------------------------------------------
# test_polyfit.tcl   Polynomial fits for the model parameters
# ----------------------------------------------------------------------

source [file join $root measure polyfit.tcl]

# Known cubic, unequal coefficients
case polyfit_cubic {
    set xs {}
    set ys {}
    for {set i -20} {$i <= 20} {incr i} {
        set x [expr {$i * 0.05}]
        lappend xs $x
        lappend ys [expr {0.3 - 2.0 * $x + 0.5 * $x * $x + 4.0 * $x * $x * $x}]
    }
    lassign [polyfit::fit $xs $ys 3] c0 c1 c2 c3
    expr {[near $c0 0.3 1e-9] && [near $c1 -2.0 1e-9] && [near $c2 0.5 1e-9] && [near $c3 4.0 1e-9]}
}

# OTA sweep at 66 dB with a gain drop toward the swing edges, beyond
# which the output clips and must be left out of the fit
case polyfit_ota_error {
    set inputs {}
    set outputs {}
    for {set i -100} {$i <= 100} {incr i} {
        set v [expr {$i * 0.01}]
        lappend outputs [expr {$v > 0.9 ? 0.9 : ($v < -0.9 ? -0.9 : $v)}]
        lappend inputs [expr {1.2e-3 + 5e-4 * $v + 2e-5 * $v * $v + 1e-3 * $v * $v * $v}]
    }
    set result [polyfit::ota_error $inputs $outputs]
    expr {[near [dict get $result ota_e1] 5e-4 1e-9] && [near [dict get $result ota_e2] 2e-5 1e-9]
          && [near [dict get $result ota_e3] 1e-3 1e-9] && [near [dict get $result ota_offset] 1.2e-3 1e-9]}
}

# An inverting sweep is a wiring fault in the block run
refuses polyfit_ota_inverted {
    set inputs {}
    set outputs {}
    for {set i -100} {$i <= 100} {incr i} {
        lappend outputs [expr {$i * 0.01}]
        lappend inputs [expr {-5e-4 * $i * 0.01}]
    }
    polyfit::ota_error $inputs $outputs
}

refuses polyfit_ota_short_swing {
    polyfit::ota_error {-1e-4 0 1e-4} {-0.2 0 0.2}
}

refuses polyfit_garbled {
    polyfit::fit {0 1 2 3 4 5 6 7} {0 1 2 x 4 5 6 7} 3
}

refuses polyfit_too_few {
    polyfit::fit {0 1 2} {0 1 2} 3
}
