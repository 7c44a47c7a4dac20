# ----------------------------------------------------------------------
# test_sfdr.tcl   Held-sample SFDR measurement
# ----------------------------------------------------------------------

# Coherent record: tones as {bin amplitude phase}
proc tones {count list {offset 0.0}} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value $offset
        foreach {bin amplitude phase} $list {
            set value [expr {$value + $amplitude * sin(2 * $pi * $bin * $n / $count + $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

# Charge-balance rows for held samples, node capacitance ratio in Cu
proc balance_rows {held ratio node_a node_b {residues {}}} {
    if {$residues eq ""} {
        set residues $held
    }
    set rows {}
    foreach value $held a $node_a b $node_b residue $residues {
        lappend rows [dict create residue $residue \
            known_a [expr {$value - $ratio * $a}] node_a $a \
            known_b [expr {$value - $ratio * $b}] node_b $b]
    }
    return $rows
}

proc largest_difference {first second} {
    set worst 0.0
    foreach x $first y $second {
        set worst [expr {max($worst, abs($x - $y))}]
    }
    return $worst
}

case sfdr_third_harmonic {
    # 3 x 49 = 147 folds to bin 47 of 100
    near [sfdr::sfdr_dbc [tones 100 [list 49 0.8 0.1  147 [expr {0.8 * 10 ** -3.5}] 0.3]] 49] 70.0 0.01
}

case sfdr_amplitude_not_power {
    # A spur 1/1000 of the tone is 60 dBc, not 30 or 120
    near [sfdr::sfdr_dbc [tones 100 {49 0.8 0.0  7 0.8e-3 0.0}] 49] 60.0 0.01
}

case sfdr_worst_spur_either_order {
    set first [sfdr::sfdr_dbc [tones 100 [list 49 0.8 0.0  11 [expr {0.8 * 10 ** -3.3}] 0.0  23 [expr {0.8 * 10 ** -3.75}] 0.0]] 49]
    set second [sfdr::sfdr_dbc [tones 100 [list 49 0.8 0.0  11 [expr {0.8 * 10 ** -3.75}] 0.0  23 [expr {0.8 * 10 ** -3.3}] 0.0]] 49]
    expr {[near $first 66.0 0.01] && [near $second 66.0 0.01]}
}

case sfdr_ignores_common_offset {
    near [sfdr::sfdr_dbc [tones 100 [list 49 0.8 0.0  3 [expr {0.8 * 10 ** -3.5}] 0.0] 0.9] 49] 70.0 0.01
}

case sfdr_fundamental_bin_is_cycles {
    # The same record read with the wrong bin sees the tone as a spur
    expr {[sfdr::sfdr_dbc [tones 100 [list 49 0.8 0.0  3 [expr {0.8 * 10 ** -3.5}] 0.0]] 3] < -60.0}
}

refuses sfdr_cycles_at_nyquist {
    sfdr::sfdr_dbc [tones 100 {49 0.8 0.0}] 50
}

refuses sfdr_too_few_samples {
    sfdr::sfdr_dbc [tones 8 {3 0.8 0.0}] 3
}

# ----------------------------------------------------------------------
# Charge balance
# ----------------------------------------------------------------------

case sfdr_charge_node_capacitance {
    # The node steps by about 1 mV between the reads and ends near zero
    set held [tones 100 [list 49 0.8 0.0  147 [expr {0.8 * 10 ** -3.5}] 0.0]]
    set result [sfdr::charge_samples [balance_rows $held 1.5 [tones 100 {49 1e-3 1.7}] [tones 100 {7 2e-5 0.0}]]]
    expr {[near [dict get $result ratio] 1.5 1e-9] && [near [dict get $result mismatch] 0.0 1e-12]}
}

case sfdr_charge_counts_the_node {
    # A node term of the wrong sign or twice the size leaves a 20 uV spur at bin 7
    set held [tones 100 [list 49 0.8 0.0  147 [expr {0.8 * 10 ** -3.5}] 0.0]]
    set result [sfdr::charge_samples [balance_rows $held 1.5 [tones 100 {49 1e-3 1.7}] [tones 100 {7 2e-5 0.0}]]]
    set samples [dict get $result samples]
    expr {[largest_difference $samples $held] < 1e-12 && [near [sfdr::sfdr_dbc $samples 49] 70.0 0.01]}
}

case sfdr_charge_mismatch_of_reads {
    # 10 uV on the first read of alternate rows: 5 uV of offset, 5 uV rms left
    set held [tones 100 {49 0.8 0.0}]
    set rows {}
    set n 0
    foreach row [balance_rows $held 1.2 [tones 100 {49 1e-3 0.0}] [tones 100 {49 1e-5 0.0}]] {
        if {$n % 2 == 0} {
            dict set row known_a [expr {[dict get $row known_a] + 10e-6}]
        }
        lappend rows $row
        incr n
    }
    set result [sfdr::charge_samples $rows]
    expr {[near [dict get $result mismatch] 5e-6 1e-9] && [near [dict get $result offset] -5e-6 1e-9]
          && [near [dict get $result ratio] 1.2 1e-6]}
}

case sfdr_charge_fixed_offset {
    # 30 uV more on every second read is an offset, not capacitance or mismatch
    set held [tones 100 [list 49 0.8 0.0  147 [expr {0.8 * 10 ** -3.5}] 0.0]]
    set rows {}
    foreach row [balance_rows $held 1.5 [tones 100 {49 1e-3 1.7}] [tones 100 {7 2e-5 0.0}]] {
        lappend rows [dict replace $row known_b [expr {[dict get $row known_b] + 30e-6}]]
    }
    set result [sfdr::charge_samples $rows]
    set shifted [lmap value $held {expr {$value + 30e-6}}]
    expr {[near [dict get $result offset] 30e-6 1e-12] && [near [dict get $result mismatch] 0.0 1e-12]
          && [near [dict get $result ratio] 1.5 1e-9] && [largest_difference [dict get $result samples] $shifted] < 1e-12}
}

refuses sfdr_charge_node_still {
    set held [tones 100 {49 0.8 0.0}]
    set still [tones 100 {49 1e-5 0.0}]
    sfdr::charge_samples [balance_rows $held 1.5 $still $still]
}

refuses sfdr_charge_negative_capacitance {
    set held [tones 100 {49 0.8 0.0}]
    sfdr::charge_samples [balance_rows $held -0.5 [tones 100 {49 1e-3 1.7}] [tones 100 {7 2e-5 0.0}]]
}

refuses sfdr_charge_missing_column {
    table::read [file join $cases sfdr_no_node.dat] {residue known_a node_a known_b node_b}
}

refuses sfdr_garbled_table {
    table::read [file join $cases sfdr_garbled.dat] {residue known_a node_a known_b node_b}
}

case sfdr_script_figures {
    # Held charge with a 70 dBc spur, residue with a 60 dBc spur
    set held [tones 100 [list 49 0.8 0.0  147 [expr {0.8 * 10 ** -3.5}] 0.0]]
    set residues [tones 100 {49 0.8 0.0  13 0.8e-3 0.0}]
    set lines {}
    foreach row [balance_rows $held 1.5 [tones 100 {49 1e-3 1.7}] [tones 100 {7 2e-5 0.0}] $residues] {
        dict with row {
            lappend lines [format "%.12g %.12g %.12g %.12g %.12g" $residue $known_a $node_a $known_b $node_b]
        }
    }
    set path [write_table sfdr_script.dat "residue known_a node_a known_b node_b" $lines]
    set output [exec [info nameofexecutable] [file join $root measure sfdr.tcl] $path 49]
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    expr {[dict get $figures samples] == 100 && [near [dict get $figures node_cap_units] 1.5 0.001]
          && [near [dict get $figures charge_offset_uv] 0.0 0.01]
          && [near [dict get $figures sfdr_dbc] 70.0 0.01] && [near [dict get $figures sfdr_residue_dbc] 60.0 0.01]}
}
