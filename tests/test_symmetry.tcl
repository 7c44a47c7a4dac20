# ----------------------------------------------------------------------
# test_symmetry.tcl   Summing-node coupling of the two sides
# ----------------------------------------------------------------------

source [file join $root measure symmetry.tcl]

proc symmetry_case {} {
    set channel [open [file join $::cases symmetry_core.sp] r]
    set text [read $channel]
    close $channel
    return $text
}

proc symmetry_row {rows net} {
    foreach row $rows {
        if {[lindex $row 0] eq $net} {
            return $row
        }
    }
    return {}
}

# Mirror names
case symmetry_mirror {
    expr {[symmetry::mirror bp3] eq "bn3" && [symmetry::mirror bn3] eq "bp3"
          && [symmetry::mirror cfop] eq "cfon" && [symmetry::mirror xota_foldn] eq "xota_foldp"
          && [symmetry::mirror ck1_b] eq "ck1_b" && [symmetry::mirror vresp] eq "vresn"}
}

# Known differences, worst first, a net missing on one side counted whole
case symmetry_rows {
    set rows [symmetry::rows [symmetry_case]]
    lassign [lindex $rows 0] net positive negative difference
    expr {$net eq "vss" && [near $difference 10.0 1e-9]
          && [near [lindex [symmetry_row $rows ck1_b] 3] -0.5 1e-9]
          && [near [lindex [symmetry_row $rows cfop] 3] 0.0 1e-9]
          && [near [lindex [symmetry_row $rows bp0] 3] 0.0 1e-9]
          && [near [lindex [symmetry_row $rows xota_foldp] 3] -0.1 1e-9]}
}

refuses symmetry_no_sumn {
    symmetry::rows ".subckt mdac_core a\nc1 sump a 1f\n.ends\n"
}

# The script prints figures and judges none
case symmetry_script_prints {
    set output [exec [info nameofexecutable] [file join $root measure symmetry.tcl] [file join $cases symmetry_core.sp]]
    expr {[regexp {symmetry_worst_ff = 10\.000} $output] && [regexp {sump_wiring_ff = } $output]
          && [regexp {sumn_wiring_ff = } $output]}
}

case symmetry_script_missing_netlist {
    expr {[catch {exec [info nameofexecutable] [file join $root measure symmetry.tcl] [file join $cases no_such_core.sp]}] == 1}
}
