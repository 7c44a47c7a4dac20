# ----------------------------------------------------------------------
# sfdr.tcl   Spurious-free dynamic range of held samples
# ----------------------------------------------------------------------
# Usage: tclsh measure/sfdr.tcl TABLE CYCLES [COLUMN]
# TABLE holds one coherent record in order, with CYCLES input periods in
# it. No window is applied, because the record is coherent. The
# fundamental is bin CYCLES, and every other bin up to N/2 but DC counts
# as a spur.
# With columns known_a node_a known_b node_b the samples are summing-node
# charges (sfdr_dbc), and a residue column gives sfdr_residue_dbc.
# COLUMN reads one column of plain samples instead.

package require math::fourier
source [file join [file dirname [info script]] table.tcl]

namespace eval sfdr {}

# Power a bin, one-sided, from 1 to N/2
proc sfdr::spectrum {samples} {
    set count [llength $samples]
    set sum 0.0
    foreach value $samples {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set centred {}
    foreach value $samples {
        lappend centred [expr {$value - $mean}]
    }
    set bins [math::fourier::dft $centred]
    set powers [list 0.0]
    for {set k 1} {$k <= $count / 2} {incr k} {
        lassign [lindex $bins $k] re im
        lappend powers [expr {$re * $re + $im * $im}]
    }
    return $powers
}

proc sfdr::sfdr_dbc {samples cycles} {
    set count [llength $samples]
    if {$count < 16} {
        table::fail "$count samples are too few for a spectrum"
    }
    if {$cycles < 1 || $cycles >= $count / 2.0 || $cycles != int($cycles)} {
        table::fail "$cycles cycles do not fit $count samples"
    }
    set powers [spectrum $samples]
    set fundamental [lindex $powers $cycles]
    if {$fundamental <= 0.0} {
        table::fail "no signal at bin $cycles"
    }
    set spur 0.0
    for {set k 1} {$k < [llength $powers]} {incr k} {
        if {$k == $cycles} continue
        set spur [expr {max($spur, [lindex $powers $k])}]
    }
    if {$spur <= 0.0} {
        set spur [expr {$fundamental * 1e-20}]
    }
    return [expr {10.0 * log10($fundamental / $spur)}]
}

# Held charge by charge balance
# Each row reads the floating node twice (a, then b). known is the charge
# of the units and Cf over 8 Cu, node the node voltage over -8, both
# differential. The node's own capacitance x (in Cu) keeps known + x node
# equal at both reads, and is fitted over the record together with a fixed
# offset. The offset takes up charge that is the same in every conversion,
# such as that of wiring to clock tracks which swing between the reads.
proc sfdr::charge_samples {rows} {
    set count [llength $rows]
    if {$count < 2} {
        table::fail "$count rows are too few for a charge balance"
    }
    set steps {}
    set changes {}
    foreach row $rows {
        dict with row {
            lappend steps [expr {$node_a - $node_b}]
            lappend changes [expr {$known_b - $known_a}]
        }
    }
    set step_mean [expr {[::tcl::mathop::+ {*}$steps] / $count}]
    set change_mean [expr {[::tcl::mathop::+ {*}$changes] / $count}]
    set moved 0.0
    set product 0.0
    foreach step $steps change $changes {
        set moved [expr {$moved + ($step - $step_mean) ** 2}]
        set product [expr {$product + ($step - $step_mean) * ($change - $change_mean)}]
    }
    if {sqrt($moved / $count) < 1e-6} {
        table::fail "the node did not move between the reads, so its capacitance is unknown"
    }
    set ratio [expr {$product / $moved}]
    if {$ratio < 0.0} {
        table::fail "the charge balance gives the node a negative capacitance ([format %.3g $ratio] Cu)"
    }
    set offset [expr {$change_mean - $ratio * $step_mean}]

    set samples {}
    set squares 0.0
    foreach row $rows step $steps change $changes {
        lappend samples [expr {[dict get $row known_b] + $ratio * [dict get $row node_b]}]
        set squares [expr {$squares + ($change - $ratio * $step - $offset) ** 2}]
    }
    return [dict create samples $samples ratio $ratio offset $offset mismatch [expr {sqrt($squares / $count)}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    table::main {
        if {$argc < 2 || $argc > 3} {
            table::fail "usage: tclsh measure/sfdr.tcl TABLE CYCLES \[COLUMN\]"
        }
        lassign $argv path cycles column
        if {![string is integer -strict $cycles]} {
            table::fail "cycles must be a whole number, not '$cycles'"
        }

        if {$column ne ""} {
            set samples {}
            foreach row [table::read $path $column] {
                lappend samples [dict get $row $column]
            }
            table::figure sfdr_${column}_dbc [sfdr::sfdr_dbc $samples $cycles] %.3f
        } else {
            set rows [table::read $path {residue known_a node_a known_b node_b}]
            set held [sfdr::charge_samples $rows]
            set residues {}
            foreach row $rows {
                lappend residues [dict get $row residue]
            }
            table::figure samples [llength $rows] %d
            table::figure node_cap_units [dict get $held ratio] %.3f
            table::figure charge_offset_uv [expr {1e6 * [dict get $held offset]}] %.2f
            table::figure charge_balance_uv [expr {1e6 * [dict get $held mismatch]}] %.2f
            table::figure sfdr_dbc [sfdr::sfdr_dbc [dict get $held samples] $cycles] %.3f
            table::figure sfdr_residue_dbc [sfdr::sfdr_dbc $residues $cycles] %.3f
        }
    }
}
