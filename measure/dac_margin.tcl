# ----------------------------------------------------------------------
# dac_margin.tcl   Unit-bit setup margin to CK2D
# ----------------------------------------------------------------------
# Usage: tclsh measure/dac_margin.tcl TABLE
# TABLE has columns conversion bit ck2d edge high_ck2d high_end, one row a
# unit bit and conversion. edge is the bit's last crossing between CK2 rise
# and CK2 fall, or -1 where it did not cross. A bit that settles after CK2D
# gives a negative margin.

source [file join [file dirname [info script]] table.tcl]

namespace eval dac_margin {}

# Smallest CK2D time less last edge in seconds, the number of edges and
# of bits that settled after CK2D
proc dac_margin::margin {rows} {
    if {[llength $rows] == 0} {
        table::fail "no unit bits"
    }
    set worst ""
    set edges 0
    set late 0
    foreach row $rows {
        dict with row {}
        if {$bit != int($bit) || $bit < 0 || $bit > 7} {
            table::fail "bit $bit is not a unit from 0 to 7"
        }
        foreach level [list $high_ck2d $high_end] {
            if {$level != 0 && $level != 1} {
                table::fail "conversion $conversion bit $bit: level '$level' is neither 0 nor 1"
            }
        }

        # A bit that did not cross must hold one level through amplify
        if {$edge < 0} {
            if {$high_ck2d != $high_end} {
                table::fail "conversion $conversion bit $bit changes level after CK2D with no edge found"
            }
            continue
        }
        set margin [expr {$ck2d - $edge}]
        if {$margin >= 0 && $high_ck2d != $high_end} {
            table::fail "conversion $conversion bit $bit changes level after CK2D, but its last edge is before it"
        }
        incr edges
        if {$margin < 0} {
            incr late
        }
        if {$worst eq "" || $margin < $worst} {
            set worst $margin
        }
    }
    if {$edges == 0} {
        table::fail "no unit bit moved in any conversion"
    }
    return [dict create margin $worst edges $edges late $late]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    table::main {
        if {$argc != 1} {
            table::fail "usage: tclsh measure/dac_margin.tcl TABLE"
        }
        set rows [table::read [lindex $argv 0] {conversion bit ck2d edge high_ck2d high_end}]
        set result [dac_margin::margin $rows]
        table::figure d_edges [dict get $result edges] %d
        table::figure d_late_bits [dict get $result late] %d
        table::figure d_margin_ns [expr {1e9 * [dict get $result margin]}]
    }
}
