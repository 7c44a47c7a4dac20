# ----------------------------------------------------------------------
# weights.tcl   Test-mode weights against capacitance ratios
# ----------------------------------------------------------------------
# Usage: tclsh measure/weights.tcl TABLE
# TABLE has one row a unit: unit, the phase pin read in each conversion
# (phase_a phase_b), the differential residues of phase a and phase b
# (vres_a vres_b), and the unit's capacitance on each side (csp csn) with
# that side's feedback capacitance (cfp cfn), all read from the run.
# A unit's weight W = Vres(b) - Vres(a) follows csp/cfp + csn/cfn.

source [file join [file dirname [info script]] table.tcl]

namespace eval weights {}

# A unit must be read in phase a, then in phase b
proc weights::check_phases {row} {
    if {[dict get $row phase_a] != 0 || [dict get $row phase_b] != 1} {
        table::fail "unit [dict get $row unit] was read in phases [dict get $row phase_a] and [dict get $row phase_b], not a then b"
    }
}

# Worst relative error of weight fraction against capacitance fraction, %
proc weights::ratio_error_pct {rows} {
    if {[llength $rows] < 2} {
        table::fail "[llength $rows] units are too few for a ratio"
    }
    set units {}
    set weight_sum 0.0
    set cap_sum 0.0
    foreach row $rows {
        set unit [dict get $row unit]
        if {[lsearch -exact $units $unit] >= 0} {
            table::fail "unit $unit appears twice"
        }
        lappend units $unit
        check_phases $row
        foreach name {cfp cfn csp csn} {
            if {[dict get $row $name] <= 0.0} {
                table::fail "unit $unit has $name [dict get $row $name]"
            }
        }
        set weight [expr {[dict get $row vres_b] - [dict get $row vres_a]}]
        set cap [expr {[dict get $row csp] / [dict get $row cfp] + [dict get $row csn] / [dict get $row cfn]}]
        lappend pairs [list $unit $weight $cap]
        set weight_sum [expr {$weight_sum + $weight}]
        set cap_sum [expr {$cap_sum + $cap}]
    }
    if {$weight_sum == 0.0} {
        table::fail "the weights sum to zero"
    }

    set worst 0.0
    set fractions {}
    foreach pair $pairs {
        lassign $pair unit weight cap
        set weight_fraction [expr {$weight / $weight_sum}]
        set cap_fraction [expr {$cap / $cap_sum}]
        set error [expr {100.0 * abs($weight_fraction / $cap_fraction - 1.0)}]
        set worst [expr {max($worst, $error)}]
        lappend fractions $unit $weight $weight_fraction
    }
    return [list $worst $fractions]
}

# Figure lines: each unit's weight and fraction, and the worst error
proc weights::report {rows} {
    lassign [ratio_error_pct $rows] worst fractions
    foreach {unit weight fraction} $fractions {
        set unit [expr {int($unit)}]
        table::figure weight_${unit}_mv [expr {1e3 * $weight}]
        table::figure weight_fraction_$unit $fraction
    }
    table::figure ratio_error_pct $worst
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    table::main {
        if {$argc != 1} {
            table::fail "usage: tclsh measure/weights.tcl TABLE"
        }
        weights::report [table::read [lindex $argv 0] {unit phase_a phase_b vres_a vres_b csp csn cfp cfn}]
    }
}
