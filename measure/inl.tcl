# ----------------------------------------------------------------------
# inl.tcl   INL and DNL at 10 bits by code density
# ----------------------------------------------------------------------
# Usage: tclsh measure/inl.tcl TABLE COLUMN [PREFIX]
# COLUMN of TABLE holds the output codes of a uniform ramp that runs past
# both ends of the range. The lowest and highest codes take the overrange
# and are left out. A calibrated output with the stage's own gain error
# stops a few codes short of 0 and 1023, which is a gain error and no
# nonlinearity, so those ends are the lowest and highest codes reached. The
# fit is the endpoint line through the lower edges of the codes next to
# them, so the LSB is the mean width of the codes between.

source [file join [file dirname [info script]] table.tcl]

namespace eval inl {
    variable bits 10

    # Each code's width is counted in whole hits, so fewer hits than this
    # leave more than 1/8 LSB of error in every DNL figure.
    variable least_hits 8

    # Codes that a gain error may leave unreached at each end, 0.8 %,
    # unless a caller allows more
    variable lost 8
}

# Range reached by a ramp's codes: the lowest and highest codes, the codes
# lost beyond them at the worse end, and the codes missing between them
# (DNL of -1). A gain error loses codes at the ends only, so the two counts
# are kept apart. Nothing here fails on the counts, so a caller can print
# them before the INL is taken.
proc inl::coverage {codes} {
    variable bits
    set top [expr {(1 << $bits) - 1}]
    if {[llength $codes] == 0} {
        table::fail "the ramp holds no codes"
    }
    set hits [lrepeat [expr {$top + 1}] 0]
    foreach code $codes {
        if {![regexp {^(0|[1-9][0-9]*)$} $code] || $code > $top} {
            table::fail "'$code' is not a code from 0 to $top"
        }
        lset hits $code [expr {[lindex $hits $code] + 1}]
    }
    set low [::tcl::mathfunc::min {*}$codes]
    set high [::tcl::mathfunc::max {*}$codes]
    set missing 0
    for {set code [expr {$low + 1}]} {$code < $high} {incr code} {
        if {[lindex $hits $code] == 0} {
            incr missing
        }
    }
    return [dict create low $low high $high missing $missing \
        end_lost [expr {max($low, $top - $high)}] hits $hits]
}

# Worst |INL| and |DNL| in LSB, with INL at the lower edge of each code
# from the one above the lowest to the highest (profile, from code first)
# and DNL of the codes between the lowest and the highest
proc inl::linearity {codes {lost ""}} {
    variable bits
    variable least_hits
    if {$lost eq ""} {
        set lost $inl::lost
    }
    set top [expr {(1 << $bits) - 1}]

    set reached [coverage $codes]
    set hits [dict get $reached hits]
    set low [dict get $reached low]
    set high [dict get $reached high]
    if {$low > $lost || $high < $top - $lost} {
        table::fail "the ramp reaches codes $low to $high only, so the range is not covered"
    }
    set inner [::tcl::mathop::+ {*}[lrange $hits [expr {$low + 1}] [expr {$high - 1}]]]
    set lsb [expr {double($inner) / ($high - $low - 1)}]
    if {$lsb < $least_hits} {
        table::fail "[format %.1f $lsb] hits a code are too few, at least $least_hits are needed"
    }
    foreach end [list $low $high] {
        if {[lindex $hits $end] < 0.5 * $lsb} {
            table::fail "code $end holds [lindex $hits $end] hits, under half a code's mean, so the ramp does not run past it"
        }
    }

    set worst_dnl 0.0
    set worst_inl 0.0
    set edge 0.0
    set profile [list 0.0]
    set dnl {}
    for {set code [expr {$low + 1}]} {$code < $high} {incr code} {
        set width [expr {[lindex $hits $code] / $lsb - 1.0}]
        lappend dnl $width
        set worst_dnl [expr {max($worst_dnl, abs($width))}]
        set edge [expr {$edge + $width}]
        lappend profile $edge
        set worst_inl [expr {max($worst_inl, abs($edge))}]
    }
    return [dict create inl $worst_inl dnl $worst_dnl profile $profile dnl_profile $dnl \
        hits_per_code $lsb first [expr {$low + 1}] missing [dict get $reached missing] \
        end_lost [dict get $reached end_lost]]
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
        table::figure ${prefix}missing_codes [dict get $result missing] %d
        table::figure ${prefix}end_codes_lost [dict get $result end_lost] %d
    }
}
