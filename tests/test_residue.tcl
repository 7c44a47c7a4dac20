# ----------------------------------------------------------------------
# test_residue.tcl   Residue error measurement
# ----------------------------------------------------------------------

proc rows {list} {
    set rows {}
    foreach {vin vref code vres} $list {
        lappend rows [dict create vin $vin vref $vref code $code vres $vres]
    }
    return $rows
}

case residue_exact {
    # 4 x 0.05 at code 3, and 4 x 0.1 - 0.8 at code 4
    set result [residue::errors [rows {0.05 0.8 3 0.2  0.1 0.8 4 -0.4}]]
    near [dict get $result all] 0.0 1e-9
}

case residue_sign_of_m {
    # code 5: 4 x 0.35 - 2 x 0.8 = -0.2; code 1: 4 x -0.35 + 2 x 0.8 = 0.2
    set result [residue::errors [rows {0.35 0.8 5 -0.2  -0.35 0.8 1 0.2}]]
    near [dict get $result all] 0.0 1e-9
}

case residue_uses_measured_vref {
    # code 6 with Vref 0.795 V: 4 x 0.79 - 3 x 0.795 = 0.775
    set result [residue::errors [rows {0.79 0.795 6 0.775}]]
    near [dict get $result all] 0.0 1e-9
}

case residue_worst_either_order {
    set small_first [residue::errors [rows {0.0 0.8 3 0.001  0.0 0.8 3 -0.003}]]
    set large_first [residue::errors [rows {0.0 0.8 3 -0.003  0.0 0.8 3 0.001}]]
    expr {[near [dict get $small_first all] 3.0 1e-9] && [near [dict get $large_first all] 3.0 1e-9]}
}

case residue_offset_signed {
    # errors of +3, -1 and +4 mV, one at each sign of m, mean +2 mV
    set result [residue::errors [rows {0.1 0.8 4 -0.397  0.3 0.8 5 -0.401  -0.3 0.8 1 0.404}]]
    expr {[near [dict get $result offset] 2.0 1e-9] && [near [dict get $result all] 4.0 1e-9]}
}

case residue_end_codes {
    set result [residue::errors [rows {-0.79 0.8 0 -0.758  0.79 0.8 6 0.765  0.0 0.8 3 0.0}]]
    expr {[near [dict get $result code0 ] 2.0 1e-9] && [near [dict get $result code6] 5.0 1e-9]
          && [near [dict get $result all] 5.0 1e-9]}
}

refuses residue_code_out_of_range {
    residue::errors [rows {0.0 0.8 7 0.0}]
}

refuses residue_no_rows {
    residue::errors {}
}

refuses residue_missing_file {
    table::read [file join $cases no_such_table.dat] {vin vref code vres}
}

refuses residue_missing_column {
    table::read [file join $cases residue_no_code.dat] {vin vref code vres}
}

refuses residue_garbled_number {
    table::read [file join $cases residue_garbled.dat] {vin vref code vres}
}

case residue_reads_table {
    set rows [table::read [file join $cases residue_good.dat] {vin vref code vres}]
    set result [residue::errors $rows]
    expr {[llength $rows] == 3 && [near [dict get $result all] 1.5 1e-6]}
}
