# ----------------------------------------------------------------------
# test_datasheet.tcl   Readers and measurements of the datasheet generator
# ----------------------------------------------------------------------

source [file join $::root doc datasheet.tcl]

proc case_path {name} {
    return [file join $::root tests cases $name]
}

# ----------------------------------------------------------------------
# Sign-off tables
# ----------------------------------------------------------------------

case datasheet_table_md_rows {
    set rows [datasheet::read_table_md [case_path datasheet_table.md]]
    set first [lindex $rows 0]
    set last [lindex $rows 2]
    expr {[llength $rows] == 3
        && [dict get $first about] eq "Lowest gain a | b over the swing"
        && [dict get $first worst] == 62.1 && [dict get $first where] eq "ss"
        && [dict get $last worst] eq "" && [dict get $last status] eq "not measured"}
}

refuses datasheet_table_md_garbled {
    datasheet::read_table_md [case_path datasheet_table_garbled.md]
}

refuses datasheet_table_md_missing {
    datasheet::read_table_md [case_path datasheet_no_such_table.md]
}

case datasheet_values_csv_quoted_where {
    set values [datasheet::read_values_csv [case_path datasheet_values.csv]]
    set sample [lindex $values 2]
    expr {[llength $values] == 3 && [dict get $sample where] eq "ss, sample 6" && [dict get $sample value] == 28.2}
}

refuses datasheet_values_csv_garbled {
    datasheet::read_values_csv [case_path datasheet_values_garbled.csv]
}

# ----------------------------------------------------------------------
# Limits, margins and the worst value
# ----------------------------------------------------------------------

case datasheet_margin_signs {
    set gain [dict create min 60]
    set error [dict create max 0.8]
    expr {[near [datasheet::margin $gain 66.75] 6.75 1e-9]
        && [near [datasheet::margin $error 0.08] 0.72 1e-9]
        && [near [datasheet::margin $error 1.0] -0.2 1e-9]
        && [datasheet::margin [dict create] 3.0] eq ""}
}

case datasheet_worst_either_order {
    set gain [dict create min 60]
    set error [dict create max 0.8]
    set open [dict create]
    expr {[datasheet::worst $gain {66.8 62.1}] == 62.1 && [datasheet::worst $gain {62.1 66.8}] == 62.1
        && [datasheet::worst $error {0.08 0.143}] == 0.143 && [datasheet::worst $error {0.143 0.08}] == 0.143
        && [datasheet::worst $open {1.5 2.5}] == 2.5 && [datasheet::worst $open {2.5 1.5}] == 2.5}
}

case datasheet_config_rows_and_corners {
    set rows [datasheet::config_entries signoff/rumdac.toml spec]
    set names [lmap row $rows {dict get $row name}]
    set corners [lmap corner [datasheet::config_entries signoff/rumdac.toml corner] {dict get $corner name}]
    set settling [lindex $rows [lsearch -exact $names settling]]
    expr {$corners eq {tt ss ss_cold ff} && "switch_junction_bias" in $names
        && [dict get $settling max] == 0.8 && [dict get $settling figure] eq "settle.error_mv"}
}

refuses datasheet_config_garbled {
    datasheet::config_entries tests/cases/datasheet_spec_garbled.toml spec
}

proc datasheet_run {dir values worst} {
    set table [list [dict create about "Gain" limit "at least 60" worst $worst unit dB where tt least "" greatest "" status met]]
    set rows {}
    foreach {where value} $values {
        lappend rows [dict create row gain where $where value $value unit dB netlist schematic]
    }
    return [dict create dir $dir table $table values $rows]
}

case datasheet_row_values_first_run_wins {
    set first [datasheet_run first {tt 66.8} 66.8]
    set second [datasheet_run second {tt 50.0 ss 62.1} 50.0]
    set found [datasheet::row_values [list $first $second] gain]
    expr {[llength $found] == 2 && [lindex $found 0 0] == 66.8 && [lindex $found 1 1] eq "ss"
        && [dict get [lindex $found 1 2] dir] eq "second"}
}

case datasheet_check_worst_agrees {
    datasheet::check_worst [datasheet_run first {tt 66.8 ss 62.1} 62.1] [dict create name gain about Gain min 60]
    expr {1}
}

refuses datasheet_check_worst_disagrees {
    datasheet::check_worst [datasheet_run first {tt 66.8 ss 62.1} 66.8] [dict create name gain about Gain min 60]
}

# ----------------------------------------------------------------------
# Model files
# ----------------------------------------------------------------------

refuses datasheet_parameters_garbled {
    datasheet::read_pairs [case_path datasheet_parameters_garbled.txt]
}

refuses datasheet_figures_without_row {
    set path [write_table datasheet_figures.txt "model.residue_error_mv = 0.4" {}]
    datasheet::read_figures $path {model.residue_error_mv model.sndr_20msps_db}
}

case datasheet_figures_read {
    set path [write_table datasheet_figures.txt "model.residue_error_mv = 0.4" {{model.sndr_20msps_db = 59.5}}]
    set figures [datasheet::read_figures $path {model.residue_error_mv model.sndr_20msps_db}]
    expr {[dict get $figures model.residue_error_mv] == 0.4 && [dict get $figures model.sndr_20msps_db] == 59.5}
}

refuses datasheet_printed_missing {
    set path [write_table datasheet_run.log "error_mv = 0.08" {}]
    datasheet::printed $path error_late_mv
}

# ----------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------

case datasheet_crossings_direction {
    set times {0 1 2 3 4}
    set values {0 2 2 0 0}
    set rises [datasheet::crossings $times $values 1.0 rise]
    set falls [datasheet::crossings $times $values 1.0 fall]
    expr {[llength $rises] == 1 && [near [lindex $rises 0] 0.5 1e-12]
        && [llength $falls] == 1 && [near [lindex $falls 0] 2.5 1e-12]}
}

refuses datasheet_wave_garbled {
    datasheet::read_wave [case_path datasheet_wave_garbled.txt] {vres held}
}

# Conversions of a period with CK2 from 48 ns to 3 ns before the period
# ends. The residue of conversion k settles to its level from zero with a
# time constant, or with none steps to it halfway through the period.
proc datasheet_wave {period step levels tau} {
    set wave [dict create time {} vres {} held {} ck2 {}]
    set count [expr {int(8 * $period / $step)}]
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set k [expr {min(7, int($t / $period))}]
        set phase [expr {$t - $k * $period}]
        set clock [expr {1.8 * max(0.0, min(1.0, min(($phase - 47.9) / 0.2, ($period - 2.9 - $phase) / 0.2)))}]
        set level [lindex $levels $k]
        if {$tau > 0 && $phase >= 48} {
            set value [expr {$level * (1 - exp(-($phase - 48) / $tau))}]
        } elseif {$tau > 0} {
            set value 0.0
        } else {
            set value [expr {$phase >= $period / 2 ? $level : 0.0}]
        }
        foreach name {time vres held ck2} item [list [expr {$t * 1e-9}] $value $value $clock] {
            dict lappend wave $name $item
        }
    }
    return $wave
}

case datasheet_settling_known_tau {
    # 0.75 V exp(-48.8 / 10) is 5.696 mV at 0.2 ns before CK2 falls
    set levels {0 0 0 0 0 -0.75 0.75 -0.75}
    set normal [datasheet_wave 100.0 0.1 $levels 10.0]
    set reference [datasheet_wave 200.0 0.5 $levels 0]
    set result [datasheet::settling $normal $reference {5 6 7}]
    set points [dict get [dict get $result curves] 6]
    expr {[near [dict get $result late_mv] 5.696 0.01] && [near [dict get $result amplify_ns] 49.0 0.01]
        && [lindex $points 0 0] >= -1.0 && [lindex $points 0 0] < -0.8 && [near [lindex $points end 0] 49.0 0.11]}
}

refuses datasheet_settling_short_run {
    set levels {0 0 0 0 0 -0.75 0.75 -0.75}
    set normal [datasheet_wave 100.0 0.1 $levels 10.0]
    datasheet::settling $normal $normal {5 6 7 8}
}

# ----------------------------------------------------------------------
# Held-sample spectrum
# ----------------------------------------------------------------------

case datasheet_held_spectrum_levels {
    # A third harmonic 70 dB down folds from bin 147 to bin 47
    set pi [expr {acos(-1)}]
    set rows {}
    for {set n 0} {$n < 100} {incr n} {
        set held [expr {0.8 * sin(2 * $pi * 49 * $n / 100) + 0.8 * 10 ** -3.5 * sin(2 * $pi * 147 * $n / 100)}]
        set node_a [expr {1e-3 * (1 + 0.5 * sin(0.7 * $n))}]
        set node_b [expr {1e-5 * cos(1.3 * $n)}]
        lappend rows [format "%.12g %.12g %.12g %.12g %.12g" $held \
            [expr {$held - 0.3 * $node_a}] $node_a [expr {$held - 0.3 * $node_b}] $node_b]
    }
    set path [write_table datasheet_sfdr.dat "residue known_a node_a known_b node_b" $rows]
    set spectrum [datasheet::held_spectrum $path 49]
    set bins [dict get $spectrum bins]
    expr {[dict get $spectrum count] == 100 && [near [dict get $bins 49] 0.0 1e-6]
        && [near [dict get $bins 47] -70.0 0.01] && [near [dict get $spectrum sfdr] 70.0 0.01]}
}

refuses datasheet_held_spectrum_garbled {
    datasheet::held_spectrum [case_path sfdr_garbled.dat] 49
}

# ----------------------------------------------------------------------
# Document markers and pins
# ----------------------------------------------------------------------

set datasheet_text [join {
    "# Title"
    "Hand-written line"
    "<!-- generated ports: by doc/datasheet.tcl from old -->"
    "old body"
    "<!-- end generated ports -->"
    "Closing line"
} "\n"]

case datasheet_fill_keeps_hand_text {
    set text [datasheet::fill $::datasheet_text [dict create ports {netlist/x.sp "new body"}]]
    expr {[string first "Hand-written line" $text] > 0 && [string first "Closing line" $text] > 0
        && [string first "new body" $text] > 0 && [string first "old body" $text] < 0
        && [string first "from netlist/x.sp -->" $text] > 0}
}

refuses datasheet_fill_unclosed {
    datasheet::fill [string map {"<!-- end generated ports -->" ""} $::datasheet_text] [dict create ports {x y}]
}

refuses datasheet_fill_missing_block {
    datasheet::fill $::datasheet_text [dict create ports {x y} timing {x y}]
}

case datasheet_ports_described {
    set block [datasheet::block_ports]
    expr {[string first "| `vresp` | Analog output |" [lindex $block 1]] > 0
        && [string first "| `test_sel2` |" [lindex $block 1]] > 0}
}
