# ----------------------------------------------------------------------
# inl.tcl   INL and DNL at 10 bits by code density
# ----------------------------------------------------------------------
# Usage: tclsh measure/inl.tcl TABLE COLUMN [PREFIX]
# COLUMN of TABLE holds the output codes of a uniform ramp that runs past
# both ends of the range. The end codes 0 and 1023 take the overrange and
# are left out. The fit is the endpoint line through the lower edges of
# codes 1 and 1023, so the LSB is the mean width of codes 1 to 1022.

source [file join [file dirname [info script]] table.tcl]

namespace eval inl {
    variable bits 10

    # Each code's width is counted in whole hits, so fewer hits than this
    # leave more than 1/8 LSB of error in every DNL figure.
    variable least_hits 8
}

# Worst |INL| and |DNL| in LSB, with INL at the lower edge of codes 1 to
# 1023 (profile) and DNL of codes 1 to 1022
proc inl::linearity {codes} {
    variable bits
    variable least_hits
    set top [expr {(1 << $bits) - 1}]

    set hits [lrepeat [expr {$top + 1}] 0]
    foreach code $codes {
        if {![regexp {^(0|[1-9][0-9]*)$} $code] || $code > $top} {
            table::fail "'$code' is not a code from 0 to $top"
        }
        lset hits $code [expr {[lindex $hits $code] + 1}]
    }
    foreach end [list 0 $top] {
        if {[lindex $hits $end] == 0} {
            table::fail "the ramp never reaches code $end, so the range is not covered"
        }
    }
    set inner [::tcl::mathop::+ {*}[lrange $hits 1 end-1]]
    set lsb [expr {double($inner) / ($top - 1)}]
    if {$lsb < $least_hits} {
        table::fail "[format %.1f $lsb] hits a code are too few, at least $least_hits are needed"
    }

    set worst_dnl 0.0
    set worst_inl 0.0
    set edge 0.0
    set profile [list 0.0]
    set dnl {}
    for {set code 1} {$code < $top} {incr code} {
        set width [expr {[lindex $hits $code] / $lsb - 1.0}]
        lappend dnl $width
        set worst_dnl [expr {max($worst_dnl, abs($width))}]
        set edge [expr {$edge + $width}]
        lappend profile $edge
        set worst_inl [expr {max($worst_inl, abs($edge))}]
    }
    return [dict create inl $worst_inl dnl $worst_dnl profile $profile dnl_profile $dnl hits_per_code $lsb]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    table::main {
        if {$argc < 2 || $argc > 3} {
            table::fail "usage: tclsh measure/inl.tcl TABLE COLUMN \[PREFIX\]"
        }
        lassign $argv path column prefix
        if {$prefix ne ""} {
            append prefix _
        }
        set codes {}
        foreach row [table::read $path $column] {
            lappend codes [dict get $row $column]
        }
        set result [inl::linearity $codes]
        table::figure ${prefix}samples [llength $codes] %d
        table::figure ${prefix}hits_per_code [dict get $result hits_per_code] %.2f
        table::figure ${prefix}inl_lsb [dict get $result inl] %.4f
        table::figure ${prefix}dnl_lsb [dict get $result dnl] %.4f
    }
}
