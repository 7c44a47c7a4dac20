# ----------------------------------------------------------------------
# residue.tcl   Residue error against 4 Vin - m Vref
# ----------------------------------------------------------------------
# Usage: tclsh measure/residue.tcl TABLE [PREFIX]
# TABLE has columns vin vref code vres (volts, code 0 to 6), one row per
# conversion. m is code - 3, and Vref is the measured pin difference.

source [file join [file dirname [info script]] table.tcl]

namespace eval residue {}

proc residue::ideal {vin vref code} {
    return [expr {4.0 * $vin - ($code - 3) * $vref}]
}

# Worst error in mV, over all rows and over each end code, and the mean
# signed error (the residue offset)
proc residue::errors {rows} {
    if {[llength $rows] == 0} {
        table::fail "no conversions"
    }
    set worst 0.0
    set sum 0.0
    set ends [dict create 0 {} 6 {}]
    foreach row $rows {
        set code [dict get $row code]
        if {$code != int($code) || $code < 0 || $code > 6} {
            table::fail "code $code is outside 0 to 6"
        }
        set code [expr {int($code)}]
        set signed [expr {1e3 * ([dict get $row vres] - [ideal [dict get $row vin] [dict get $row vref] $code])}]
        set sum [expr {$sum + $signed}]
        set error [expr {abs($signed)}]
        if {$error > $worst} {
            set worst $error
        }
        if {[dict exists $ends $code]} {
            set previous [dict get $ends $code]
            if {$previous eq "" || $error > $previous} {
                dict set ends $code $error
            }
        }
    }
    set offset [expr {$sum / [llength $rows]}]
    return [dict create all $worst code0 [dict get $ends 0] code6 [dict get $ends 6] offset $offset]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    table::main {
        if {$argc < 1 || $argc > 2} {
            table::fail "usage: tclsh measure/residue.tcl TABLE \[PREFIX\]"
        }
        set prefix [expr {$argc == 2 ? "[lindex $argv 1]_" : ""}]
        set rows [table::read [lindex $argv 0] {vin vref code vres}]
        set result [residue::errors $rows]
        table::figure conversions [llength $rows] %d
        table::figure ${prefix}residue_error_mv [dict get $result all]
        table::figure ${prefix}residue_offset_mv [dict get $result offset]
        foreach end {code0 code6} {
            if {[dict get $result $end] ne ""} {
                table::figure ${prefix}residue_error_${end}_mv [dict get $result $end]
            }
        }
    }
}
