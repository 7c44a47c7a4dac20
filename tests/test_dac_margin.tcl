# ----------------------------------------------------------------------
# test_dac_margin.tcl   Unit-bit setup margin to CK2D
# ----------------------------------------------------------------------

source [file join $root measure dac_margin.tcl]

proc edge_rows {list} {
    set rows {}
    foreach {conversion bit ck2d edge high_ck2d high_end} $list {
        lappend rows [dict create conversion $conversion bit $bit ck2d $ck2d edge $edge \
            high_ck2d $high_ck2d high_end $high_end]
    }
    return $rows
}

case dac_margin_good {
    # Edges 2.4, 1.5 and 2.3 ns ahead of CK2D, bits 0 and 7 still
    set result [dac_margin::margin [table::read [file join $cases dac_edges_good.dat] \
        {conversion bit ck2d edge high_ck2d high_end}]]
    expr {[near [dict get $result margin] 1.5e-9 1e-15] && [dict get $result edges] == 3
          && [dict get $result late] == 0}
}

case dac_margin_late_bit {
    # Bit 3 of conversion 6 crosses 0.8 ns after CK2D
    set result [dac_margin::margin [table::read [file join $cases dac_edges_late.dat] \
        {conversion bit ck2d edge high_ck2d high_end}]]
    expr {[near [dict get $result margin] -0.8e-9 1e-15] && [dict get $result late] == 1}
}

case dac_margin_worst_either_order {
    set near_first [dac_margin::margin [edge_rows {5 1 1e-6 0.999e-6 1 1  6 2 2e-6 1.997e-6 1 1}]]
    set far_first [dac_margin::margin [edge_rows {6 2 2e-6 1.997e-6 1 1  5 1 1e-6 0.999e-6 1 1}]]
    expr {[near [dict get $near_first margin] 1e-9 1e-15] && [near [dict get $far_first margin] 1e-9 1e-15]}
}

case dac_margin_script_prints {
    set output [exec [info nameofexecutable] [file join $root measure dac_margin.tcl] \
        [file join $cases dac_edges_late.dat]]
    expr {[regexp {d_margin_ns = -0\.8\M} $output] && [regexp {d_late_bits = 1\M} $output]}
}

refuses dac_margin_no_edge {
    dac_margin::margin [table::read [file join $cases dac_edges_still.dat] \
        {conversion bit ck2d edge high_ck2d high_end}]
}

refuses dac_margin_lost_edge {
    dac_margin::margin [table::read [file join $cases dac_edges_lost.dat] \
        {conversion bit ck2d edge high_ck2d high_end}]
}

refuses dac_margin_no_rows {
    dac_margin::margin {}
}

refuses dac_margin_bad_level {
    dac_margin::margin [edge_rows {5 1 1e-6 0.999e-6 0.5 1}]
}

case dac_margin_script_missing_table {
    set status [catch {exec [info nameofexecutable] [file join $root measure dac_margin.tcl] \
        [file join $cases no_such_edges.dat]} message]
    expr {$status == 1 && [string match "*no table at*" $message]}
}
