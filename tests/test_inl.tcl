# ----------------------------------------------------------------------
# test_inl.tcl   INL and DNL by code density
# ----------------------------------------------------------------------

# Ramp codes with hits a code, and other counts for listed codes
proc density_ramp {hits {widths {}}} {
    set codes {}
    for {set code 0} {$code < 1024} {incr code} {
        set count $hits
        if {[dict exists $widths $code]} {
            set count [dict get $widths $code]
        }
        for {set n 0} {$n < $count} {incr n} {
            lappend codes $code
        }
    }
    return $codes
}

# INL at the lower edge of code, from a ramp of 20 hits a code
proc edge_inl {widths code} {
    set lsb [expr {(1022 * 20 + [::tcl::mathop::+ {*}[dict values $widths]] - 20 * [dict size $widths]) / 1022.0}]
    set below 0
    for {set k 1} {$k < $code} {incr k} {
        incr below [expr {[dict exists $widths $k] ? [dict get $widths $k] : 20}]
    }
    return [expr {$below / $lsb - ($code - 1)}]
}

case inl_ideal_ramp {
    set result [inl::linearity [density_ramp 16]]
    expr {[near [dict get $result inl] 0.0 1e-12] && [near [dict get $result dnl] 0.0 1e-12]
          && [llength [dict get $result profile]] == 1023 && [llength [dict get $result dnl_profile]] == 1022}
}

case inl_wide_code {
    # Code 100 half an LSB wide of 16 hits: DNL 24 / 16.0078 - 1 = 0.49927,
    # and the edge of code 101 sits 100.5 x 1022 / 1022.5 - 100 = 0.45086 high
    set result [inl::linearity [density_ramp 16 {100 24}]]
    set profile [dict get $result profile]
    expr {[near [dict get $result dnl] 0.49927 1e-5] && [near [dict get $result inl] 0.45086 1e-5]
          && [near [lindex $profile 100] 0.45086 1e-5] && [near [lindex $profile 99] -0.04841 1e-5]
          && [near [lindex $profile end] 0.0 1e-9]}
}

case inl_narrow_code_is_negative {
    set result [inl::linearity [density_ramp 16 {900 8}]]
    expr {[lindex [dict get $result dnl_profile] 899] < -0.49 && [lindex [dict get $result profile] 900] < -0.05}
}

case inl_worst_either_order {
    # +0.5 and -0.3 LSB codes swapped: the worst INL is +0.4803 at the edge
    # of code 101 in the first order and -0.4367 at that of code 700 in the
    # second, and the worst DNL is 0.4997 in both
    set first {100 30 700 14}
    set second {100 14 700 30}
    set one [inl::linearity [density_ramp 20 $first]]
    set two [inl::linearity [density_ramp 20 $second]]
    expr {[near [dict get $one inl] [edge_inl $first 101] 1e-9] && [near [dict get $one inl] 0.4803 1e-4]
          && [near [dict get $two inl] [expr {-[edge_inl $second 700]}] 1e-9] && [near [dict get $two inl] 0.4367 1e-4]
          && [near [dict get $one dnl] 0.49971 1e-5] && [near [dict get $two dnl] 0.49971 1e-5]}
}

case inl_missing_code {
    near [dict get [inl::linearity [density_ramp 16 {500 0}]] dnl] 1.0 1e-3
}

# A gain error of two codes at the top and one at the bottom is no INL
case inl_gain_error_ends {
    set result [inl::linearity [density_ramp 16 {0 0 1 40 1022 40 1023 0}]]
    expr {[near [dict get $result inl] 0.0 1e-12] && [dict get $result first] == 2
          && [llength [dict get $result profile]] == 1021}
}

refuses inl_top_end_not_reached {
    set widths {}
    for {set code 1010} {$code < 1024} {incr code} {
        dict set widths $code 0
    }
    inl::linearity [density_ramp 16 $widths]
}

refuses inl_bottom_end_not_reached {
    set widths {}
    for {set code 0} {$code < 12} {incr code} {
        dict set widths $code 0
    }
    inl::linearity [density_ramp 16 $widths]
}

# A caller may allow more codes lost at the ends
case inl_lost_allowed {
    set widths {}
    for {set code 0} {$code < 12} {incr code} {
        dict set widths $code 0
    }
    dict set widths 12 40
    near [dict get [inl::linearity [density_ramp 16 $widths] 16] inl] 0.0 1e-12
}

# A ramp that stops inside the range leaves its last code thin
refuses inl_ramp_stops_short {
    inl::linearity [density_ramp 16 {1023 3}]
}

refuses inl_too_few_hits {
    inl::linearity [density_ramp 4]
}

refuses inl_code_out_of_range {
    inl::linearity [concat [density_ramp 16] 1024]
}

refuses inl_code_not_whole {
    inl::linearity [concat [density_ramp 16] 512.5]
}

refuses inl_no_codes {
    inl::linearity {}
}

refuses inl_missing_file {
    table::read [file join $cases no_such_ramp.dat] code
}

refuses inl_missing_column {
    table::read [file join $cases ramp_no_code.dat] code
}

refuses inl_garbled_table {
    table::read [file join $cases ramp_garbled.dat] code
}

case inl_script_fails_on_garbled_table {
    catch {exec [info nameofexecutable] [file join $root measure inl.tcl] [file join $cases ramp_garbled.dat] code} message options
    expr {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS" && [lindex [dict get $options -errorcode] 2] == 1}
}

case inl_script_figures {
    set lines {}
    foreach code [density_ramp 16 {100 24}] {
        lappend lines $code
    }
    set path [write_table inl_script.dat code $lines]
    set output [exec [info nameofexecutable] [file join $root measure inl.tcl] $path code ramp]
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    expr {[dict get $figures ramp_samples] == 16392 && [near [dict get $figures ramp_inl_lsb] 0.4509 1e-4]
          && [near [dict get $figures ramp_dnl_lsb] 0.4993 1e-4] && [dict get $figures ramp_missing_codes] == 0
          && [dict get $figures ramp_end_codes_lost] == 0}
}

# ----------------------------------------------------------------------
# Codes reached
# ----------------------------------------------------------------------

case inl_missing_code_counted {
    set result [inl::linearity [density_ramp 16 {500 0 501 32}]]
    expr {[dict get $result missing] == 1 && [dict get $result end_lost] == 0}
}

# Codes lost at the ends are a gain error and never count as missing
case inl_end_codes_apart {
    set reached [inl::coverage [density_ramp 16 {0 0 1 0 2 48 1020 64 1021 0 1022 0 1023 0}]]
    expr {[dict get $reached missing] == 0 && [dict get $reached end_lost] == 3
          && [dict get $reached low] == 2 && [dict get $reached high] == 1020}
}

case inl_missing_and_lost {
    set widths {700 0 701 0}
    for {set code 0} {$code < 5} {incr code} {
        dict set widths $code 0
    }
    set reached [inl::coverage [density_ramp 16 $widths]]
    expr {[dict get $reached missing] == 2 && [dict get $reached end_lost] == 5}
}

refuses inl_coverage_no_codes {
    inl::coverage {}
}

refuses inl_coverage_code_out_of_range {
    inl::coverage [concat [density_ramp 16] 1024]
}
