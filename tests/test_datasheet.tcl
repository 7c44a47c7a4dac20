# ----------------------------------------------------------------------
# test_datasheet.tcl   Datasheet generator
# ----------------------------------------------------------------------

source [file join $::root doc datasheet.tcl]

proc case_path {name} {
    return [file join $::root tests cases $name]
}

# A results folder as signoff leaves it: report.json and spec/
proc datasheet_results {name table values {report {{"verdict": "PASS"}}}} {
    set dir [file join $::root build tests datasheet $name]
    file delete -force $dir
    file mkdir [file join $dir spec]
    file copy $table [file join $dir spec table.md]
    file copy $values [file join $dir spec values.csv]
    if {$report ne ""} {
        table::write_lines [file join $dir report.json] [list $report]
    }
    return $dir
}

# ----------------------------------------------------------------------
# Sign-off tables
# ----------------------------------------------------------------------

case datasheet_spec_pasted {
    set dir [datasheet_results pasted [case_path datasheet_table.md] [case_path datasheet_values.csv]]
    set text [lindex [datasheet::block_spec signoff/rumdac.toml $dir] 1]
    set table [string trim [datasheet::slurp [case_path datasheet_table.md]]]
    expr {[string first $table $text] > 0 && [string first "SIGNOFF PASS" $text] > 0
        && [string first "| `decision_error` | ss, sample 6 | 28.2 | mV | schematic |" $text] > 0}
}

case datasheet_spec_bench_run {
    set dir [datasheet_results bench [case_path datasheet_table.md] [case_path datasheet_values.csv] ""]
    set text [lindex [datasheet::block_spec signoff/rumdac.toml $dir] 1]
    expr {[string first "a bench run and no sign-off" $text] > 0 && [string first "SIGNOFF" $text] < 0}
}

case datasheet_spec_not_run {
    set text [lindex [datasheet::block_spec signoff/rumdac.toml [file join $::root build tests datasheet none]] 1]
    string match "Not run:*" $text
}

refuses datasheet_values_garbled {
    set dir [datasheet_results garbled [case_path datasheet_table.md] [case_path datasheet_values_garbled.csv]]
    datasheet::block_spec signoff/rumdac.toml $dir
}

refuses datasheet_report_garbled {
    set dir [datasheet_results report [case_path datasheet_table.md] [case_path datasheet_values.csv] {{"state": 1}}]
    datasheet::block_spec signoff/rumdac.toml $dir
}

refuses datasheet_table_missing {
    set dir [datasheet_results notable [case_path datasheet_table.md] [case_path datasheet_values.csv]]
    file delete [file join $dir spec table.md]
    datasheet::block_spec signoff/rumdac.toml $dir
}

# ----------------------------------------------------------------------
# Files and waveforms
# ----------------------------------------------------------------------

refuses datasheet_parameters_garbled {
    datasheet::read_pairs [case_path datasheet_parameters_garbled.txt]
}

refuses datasheet_printed_missing {
    set path [write_table datasheet_run.log "error_mv = 0.08" {}]
    datasheet::printed $path error_late_mv
}

case datasheet_printed_last {
    set path [write_table datasheet_run.log "power_mw = 1.2" {{power_mw = 1.03}}]
    expr {[datasheet::printed $path power_mw] == 1.03}
}

case datasheet_crossings_direction {
    set times {0 1 2 3 4}
    set values {0 2 2 0 0}
    set rises [datasheet::crossings $times $values 1.0 rise]
    set falls [datasheet::crossings $times $values 1.0 fall]
    expr {[llength $rises] == 1 && [near [lindex $rises 0] 0.5 1e-12]
        && [llength $falls] == 1 && [near [lindex $falls 0] 2.5 1e-12]}
}

case datasheet_value_at_between {
    near [datasheet::value_at {0 1 3} {0 2 6} 2.0] 4.0 1e-12
}

refuses datasheet_value_at_outside {
    datasheet::value_at {0 1 3} {0 2 6} 3.5
}

refuses datasheet_wave_garbled {
    datasheet::read_wave [case_path datasheet_wave_garbled.txt] {vres held}
}

# ----------------------------------------------------------------------
# Document markers, pins, timing and corners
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

case datasheet_timing_edges {
    set text [lindex [datasheet::block_timing] 1]
    expr {[string first "| CK2D rise / fall | 51.5 / 98.0 | 27.5 / 48.0 |" $text] > 0
        && [string first "| CK2D rise to CK2 fall (amplify) | 45.5 | 19.5 |" $text] > 0}
}

case datasheet_corners_read {
    set text [lindex [datasheet::block_corners signoff/rumdac.limits.toml] 1]
    expr {[string first "| tt | tt | 1.8 | 27 | typical |" $text] > 0
        && [string first "| ss_cold | ss | 1.7 | -40 | high R, high C |" $text] > 0}
}
