# ----------------------------------------------------------------------
# datasheet.tcl   Generated tables and plots of the datasheet
# ----------------------------------------------------------------------
# Usage: tclsh doc/datasheet.tcl [-signoff DIRS] [-core DIRS] [-model DIR]
#        [-work DIR] [-doc FILE] [-only all|model]
# DIRS is one results folder or a list of them. Each row and each bench
# run is taken from the first folder that holds it, so a bench run alone
# with `signoff sim` can stand beside a whole sign-off run.
# A folder or file that does not exist is written as not run. One that
# exists but cannot be read stops the script with exit 1.

package require json
package require csv

set datasheet_root [file normalize [file join [file dirname [info script]] ..]]
foreach part {table sfdr weights} {
    source [file join $datasheet_root measure $part.tcl]
}

namespace eval datasheet {
    variable root    $::datasheet_root
    variable work    ""
    variable commit  ""
    variable not_run {}
    variable figure  0
}

# ----------------------------------------------------------------------
# Files and paths
# ----------------------------------------------------------------------

proc datasheet::slurp {path} {
    if {![file readable $path] || [file isdirectory $path]} {
        table::fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Path as the datasheet shows it, relative to the project where it can be
proc datasheet::show {path} {
    variable root
    set full [file normalize $path]
    if {[string first "$root/" $full] == 0} {
        return [string range $full [string length "$root/"] end]
    }
    return $full
}

proc datasheet::dated {path} {
    return [clock format [file mtime $path] -format {%Y-%m-%d %H:%M UTC} -gmt 1]
}

proc datasheet::missing {what reason} {
    variable not_run
    lappend not_run "$what ($reason)"
    return "Not run: $reason."
}

proc datasheet::number {text where} {
    if {![string is double -strict $text]} {
        table::fail "$where: '$text' is not a number"
    }
    return $text
}

proc datasheet::fmt {value {digits 4}} {
    return [format "%.${digits}g" $value]
}

# "name value" a line
proc datasheet::read_pairs {path} {
    set pairs {}
    set number 0
    foreach line [split [slurp $path] "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] != 2 || ![regexp {^[A-Za-z_][\w.]*$} [lindex $line 0]]} {
            table::fail "$path line $number: '$line' is not a name and a value"
        }
        lassign $line name value
        if {[dict exists $pairs $name]} {
            table::fail "$path line $number: $name is given twice"
        }
        dict set pairs $name [number $value "$path line $number"]
    }
    if {[dict size $pairs] == 0} {
        table::fail "$path holds no values"
    }
    return $pairs
}

# "name = value" a line
proc datasheet::read_figures {path required} {
    set figures {}
    set number 0
    foreach line [split [slurp $path] "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^([A-Za-z_][\w.]*)\s*=\s*(\S+)$} $line -> name value]} {
            table::fail "$path line $number: '$line' is not 'name = value'"
        }
        dict set figures $name [number $value "$path line $number"]
    }
    foreach name $required {
        if {![dict exists $figures $name]} {
            table::fail "$path has no $name"
        }
    }
    return $figures
}

# Last value printed as "name = value" in a run log
proc datasheet::printed {log name} {
    set found ""
    foreach line [split [slurp $log] "\n"] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
            set found $value
        }
    }
    if {$found eq ""} {
        table::fail "$log prints no $name"
    }
    return [number $found "$name in $log"]
}

# ----------------------------------------------------------------------
# Configurations
# ----------------------------------------------------------------------

proc datasheet::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"((?:[^"\\]|\\.)*)"\s*(?:#.*)?$} $text -> inner]} {
        return [string map {\\\" \" \\\\ \\} $inner]
    }
    if {[string index $text 0] eq "\{"} {
        return $text
    }
    regsub {\s*#.*$} $text "" text
    if {[string is double -strict $text] || $text in {true false}} {
        return $text
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [split $inner ","] {
            if {[string trim $item] ne ""} {
                lappend items [toml_value $item $where]
            }
        }
        return $items
    }
    table::fail "$where: cannot read the value '$text'"
}

# Entries of the array tables named in kinds, includes followed
proc datasheet::config_entries {path kinds} {
    variable root
    set entries {}
    set section ""
    set current {}
    set number 0
    foreach line [split [slurp [file join $root $path]] "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[([\w.]+)\]\]$} $line -> name] || [regexp {^\[([\w.]+)\]$} $line -> name]} {
            if {[dict size $current] > 0} {
                lappend entries $current
            }
            set current {}
            set section skip
            if {$name in $kinds && [string match {\[\[*} $line]} {
                set section $name
                set current [dict create kind $name]
            }
            continue
        }
        if {$section eq "skip"} continue
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key text]} {
            table::fail "$path line $number: cannot read '$line'"
        }
        set value [toml_value $text "$path line $number"]
        if {$section eq ""} {
            if {$key eq "include"} {
                foreach included $value {
                    lappend entries {*}[config_entries $included $kinds]
                }
            }
        } else {
            dict set current $key $value
        }
    }
    if {[dict size $current] > 0} {
        lappend entries $current
    }
    return $entries
}

proc datasheet::limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    if {$parts eq ""} {
        return "none"
    }
    return [join $parts ", "]
}

# Distance from the nearest limit, negative when a limit is missed
proc datasheet::margin {row value} {
    set margins {}
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    if {$margins eq ""} {
        return ""
    }
    return [tcl::mathfunc::min {*}$margins]
}

# Worst of several values of one row: least margin, or the greatest
# value for a row with no limit
proc datasheet::worst {row values} {
    set chosen ""
    foreach value $values {
        if {$chosen eq ""} {
            set chosen $value
            continue
        }
        set here [margin $row $value]
        if {$here eq ""} {
            if {$value > $chosen} {
                set chosen $value
            }
        } elseif {$here < [margin $row $chosen]} {
            set chosen $value
        }
    }
    return $chosen
}

# ----------------------------------------------------------------------
# Sign-off results
# ----------------------------------------------------------------------

proc datasheet::table_cells {line} {
    set line [string trim $line]
    if {[string index $line 0] ne "|" || [string index $line end] ne "|"} {
        return -code error "not a table line"
    }
    set marked [string map [list "\\|" "\x01"] [string range $line 1 end-1]]
    set cells {}
    foreach cell [split $marked "|"] {
        lappend cells [string trim [string map [list "\x01" "|"] $cell]]
    }
    return $cells
}

# spec/table.md as signoff writes it
proc datasheet::read_table_md {path} {
    set header {Row Limit Worst Unit Where Least Greatest Status}
    set lines [split [string trim [slurp $path]] "\n"]
    if {[llength $lines] < 2} {
        table::fail "$path holds no table"
    }
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {[catch {table_cells $line} cells]} {
            table::fail "$path line $number is not a table line"
        }
        if {$number == 1} {
            if {$cells ne $header} {
                table::fail "$path has the header '$line'"
            }
            continue
        }
        if {$number == 2} {
            if {![regexp {^\|(---\|){8}$} [string trim $line]]} {
                table::fail "$path line 2 is not a table rule"
            }
            continue
        }
        if {[llength $cells] != 8} {
            table::fail "$path line $number has [llength $cells] cells, not 8"
        }
        set row [dict create]
        foreach name {about limit worst unit where least greatest status} cell $cells {
            dict set row $name $cell
        }
        if {[dict get $row worst] ne ""} {
            number [dict get $row worst] "$path line $number"
        }
        lappend rows $row
    }
    return $rows
}

# spec/values.csv: one value of a row at one corner or sample a line
proc datasheet::read_values_csv {path} {
    set lines [split [string trim [slurp $path]] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        table::fail "$path has the header '[lindex $lines 0]'"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            table::fail "$path line $number is not five fields"
        }
        lassign $fields name where value unit netlist
        lappend values [dict create row $name where $where \
            value [number $value "$path line $number"] unit $unit netlist $netlist]
    }
    return $values
}

# One results folder, or "" when it does not exist
proc datasheet::load_run {dir config} {
    if {![file isdirectory $dir]} {
        return ""
    }
    set spec [file join $dir spec]
    set report [file join $dir report.json]
    if {[file exists $report]} {
        if {[catch {json::json2dict [slurp $report]} data] || ![dict exists $data verdict]} {
            table::fail "$report is not a sign-off report"
        }
        set how "signoff run $config"
        set verdict "SIGNOFF [dict get $data verdict]"
        set date "report.json of [dated $report]"
    } elseif {[file exists [file join $spec values.csv]]} {
        set benches [lsort [lmap folder [glob -nocomplain -type d -directory $spec *] {file tail $folder}]]
        set how "signoff sim $config [join $benches ,]"
        set verdict "a bench run, not a sign-off"
        set date "spec/values.csv of [dated [file join $spec values.csv]]"
    } else {
        table::fail "$dir holds neither report.json nor spec/values.csv, so its run did not finish"
    }
    return [dict create dir $dir config $config how $how verdict $verdict \
        date $date \
        table [read_table_md [file join $spec table.md]] \
        values [read_values_csv [file join $spec values.csv]]]
}

proc datasheet::load_runs {dirs config} {
    set runs {}
    foreach dir $dirs {
        set run [load_run $dir $config]
        if {$run ne ""} {
            lappend runs $run
        }
    }
    return $runs
}

proc datasheet::run_label {run} {
    variable commit
    return "`[dict get $run how]` in [show [dict get $run dir]], [dict get $run date], [dict get $run verdict], datasheet generated at commit $commit"
}

# First run folder of a bench at a corner: {run folder}, or ""
proc datasheet::bench_dir {runs bench corner} {
    foreach run $runs {
        set folder [file join [dict get $run dir] spec $bench $corner]
        if {[file isdirectory $folder]} {
            return [list $run $folder]
        }
    }
    return ""
}

# Extracted, schematic or model, from the netlist that the bench simulated
proc datasheet::source_of {run bench} {
    switch -- $bench {
        model - calib { return "model" }
        logic         { return "RTL" }
        flow          { return "routed layout" }
    }
    set spec [file join [dict get $run dir] spec $bench]
    set netlists [glob -nocomplain [file join $spec * cells.spice] [file join $spec * * cells.spice]]
    if {[llength $netlists] == 0} {
        table::fail "$spec holds no cells.spice"
    }
    foreach path $netlists {
        if {[regexp -line {^\* \S+, extracted by Magic} [slurp $path]]} {
            return "extracted"
        }
    }
    return "schematic"
}

# ----------------------------------------------------------------------
# Waveforms and spectra
# ----------------------------------------------------------------------

# wrdata without a single scale: time and value for each name
proc datasheet::read_wave {path names} {
    set width [expr {2 * [llength $names]}]
    set time {}
    foreach name $names {
        set columns($name) {}
    }
    set number 0
    foreach line [split [string trim [slurp $path]] "\n"] {
        incr number
        if {[llength $line] != $width} {
            table::fail "$path line $number has [llength $line] fields, not $width"
        }
        set t [number [lindex $line 0] "$path line $number"]
        if {[llength $time] > 0 && $t < [lindex $time end]} {
            table::fail "$path line $number goes back in time"
        }
        lappend time $t
        foreach name $names {time_here value} $line {
            if {[number $time_here "$path line $number"] != $t} {
                table::fail "$path line $number holds two times"
            }
            lappend columns($name) [number $value "$path line $number"]
        }
    }
    if {[llength $time] < 10} {
        table::fail "$path holds [llength $time] points"
    }
    set wave [dict create time $time]
    foreach name $names {
        dict set wave $name $columns($name)
    }
    return $wave
}

proc datasheet::crossings {times values level direction} {
    set found {}
    set previous_t ""
    foreach t $times value $values {
        if {$previous_t ne ""} {
            set up [expr {$previous_v < $level && $value >= $level}]
            set down [expr {$previous_v > $level && $value <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                lappend found [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($value - $previous_v)}]
            }
        }
        set previous_t $t
        set previous_v $value
    }
    return $found
}

# Linear interpolation, as ngspice's meas ... at
proc datasheet::value_at {times values t} {
    set count [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        table::fail "time $t is outside the waveform"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Residue of each measured conversion against the reference run's output
# 0.2 ns before its own CK2 fall, as the settle bench's error_late_mv
proc datasheet::settling {normal reference conversions} {
    foreach name {normal reference} {
        set wave [set $name]
        set clock [dict get $wave ck2]
        set half [expr {[tcl::mathfunc::max {*}$clock] / 2.0}]
        set rises($name) [crossings [dict get $wave time] $clock $half rise]
        set falls($name) [crossings [dict get $wave time] $clock $half fall]
        set needed [expr {[tcl::mathfunc::max {*}$conversions] + 1}]
        if {[llength $falls($name)] < $needed || [llength $rises($name)] < $needed} {
            table::fail "the $name run has [llength $falls($name)] CK2 falls, not $needed"
        }
    }
    set curves {}
    set late 0.0
    foreach k $conversions {
        set target [value_at [dict get $reference time] [dict get $reference vres] \
            [expr {[lindex $falls(reference) $k] - 0.2e-9}]]
        set rise [lindex $rises(normal) $k]
        set fall [lindex $falls(normal) $k]
        set output [value_at [dict get $normal time] [dict get $normal vres] [expr {$fall - 0.2e-9}]]
        set late [expr {max($late, 1e3 * abs($output - $target))}]
        set points {}
        foreach t [dict get $normal time] value [dict get $normal vres] {
            if {$t >= $rise - 1e-9 && $t <= $fall} {
                set error [expr {max(1e-4, 1e3 * abs($value - $target))}]
                lappend points [list [expr {1e9 * ($t - $rise)}] $value $error]
            }
        }
        lappend curves $k $points
    }
    return [dict create curves $curves late_mv $late \
        amplify_ns [expr {1e9 * ([lindex $falls(normal) [lindex $conversions 0]] - [lindex $rises(normal) [lindex $conversions 0]])}]]
}

# Held samples of the sfdr bench as dBc a bin, and the SFDR
proc datasheet::held_spectrum {path cycles} {
    set rows [table::read $path {residue known_a node_a known_b node_b}]
    set samples [dict get [sfdr::charge_samples $rows] samples]
    set powers [sfdr::spectrum $samples]
    set fundamental [lindex $powers $cycles]
    if {$fundamental <= 0.0} {
        table::fail "$path has no signal at bin $cycles"
    }
    set bins {}
    for {set k 1} {$k < [llength $powers]} {incr k} {
        set power [lindex $powers $k]
        set level [expr {$power > 0.0 ? 10.0 * log10($power / $fundamental) : -200.0}]
        lappend bins $k [expr {max(-200.0, $level)}]
    }
    return [dict create bins $bins count [llength $samples] sfdr [sfdr::sfdr_dbc $samples $cycles]]
}

# ----------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------

# Rows of numbers, {} for a blank line that breaks a gnuplot line
proc datasheet::write_data {name rows} {
    variable work
    set path [file join $work $name]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    return $path
}

proc datasheet::plot {script png settings} {
    variable root
    if {[auto_execok gnuplot] eq ""} {
        table::fail "gnuplot is not on PATH (Debian gnuplot-nox)"
    }
    set assignments {}
    dict set settings outfile $png
    dict set settings plotdir [file join $root doc plot]
    dict for {name value} $settings {
        lappend assignments "$name='[string map {' ''} $value]'"
    }
    file delete $png
    if {[catch {exec gnuplot -e [join $assignments "; "] [file join $root doc plot $script] 2>@1} output]} {
        table::fail "gnuplot $script failed: $output"
    }
    if {[string trim $output] ne ""} {
        table::fail "gnuplot $script: $output"
    }
    if {![file exists $png] || [file size $png] == 0} {
        table::fail "gnuplot $script wrote no $png"
    }
}

# Figure text: the image and its caption, or not run
proc datasheet::figure_block {png alt caption} {
    variable figure
    incr figure
    return "!\[$alt\]([file tail $png])\n\nFigure $figure. $caption"
}

proc datasheet::figure_missing {png what reason} {
    file delete $png
    return [missing $what $reason]
}

# ----------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------

# Replace every generated block between its markers. blocks holds
# name {sources text}. Text outside the markers is kept as it is.
proc datasheet::fill {text blocks} {
    set out {}
    set inside ""
    set seen {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[regexp {^<!-- generated (\S+): .*-->$} $line -> name]} {
            if {$inside ne ""} {
                table::fail "datasheet line $number opens $name inside $inside"
            }
            if {![dict exists $blocks $name]} {
                table::fail "datasheet line $number names an unknown block $name"
            }
            if {$name in $seen} {
                table::fail "datasheet line $number opens $name a second time"
            }
            lassign [dict get $blocks $name] sources body
            lappend out "<!-- generated $name: by doc/datasheet.tcl from $sources -->"
            lappend out {*}[split [string trim $body "\n"] "\n"]
            set inside $name
            lappend seen $name
            continue
        }
        if {[regexp {^<!-- end generated (\S+) -->$} $line -> name]} {
            if {$name ne $inside} {
                table::fail "datasheet line $number closes $name, not '$inside'"
            }
            lappend out $line
            set inside ""
            continue
        }
        if {$inside eq ""} {
            lappend out $line
        }
    }
    if {$inside ne ""} {
        table::fail "the datasheet never closes $inside"
    }
    foreach name [dict keys $blocks] {
        if {$name ni $seen} {
            table::fail "the datasheet has no markers for $name"
        }
    }
    return [join $out "\n"]
}

proc datasheet::md_table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines "\n"]
}

# ----------------------------------------------------------------------
# Blocks
# ----------------------------------------------------------------------

# Direction and meaning of every pin of the stage subcircuit
set datasheet::pins {
    vinp      {Analog input}  {Positive input, 1.6 Vpp differential full scale about VCM}
    vinn      {Analog input}  {Negative input}
    ck1       {Clock input}   {Sampling clock. Its fall opens the top-plate switches (the sampling instant), and its rise advances the test phase}
    cks       {Clock input}   {Input-switch clock. Its fall opens the bootstrapped switches and moves the comparator bottom plates to their taps}
    ck2       {Clock input}   {Latch clock. Its rise fires the comparators, and the next stage samples the residue at its fall}
    ck2d      {Clock input}   {Amplify clock. Its rise closes the DAC switches and releases the output reset}
    vrefp     {Reference}     {Upper reference, VCM + 0.4 V at the source}
    vrefn     {Reference}     {Lower reference, VCM - 0.4 V at the source}
    vcm       {Reference}     {Residue common mode and output reset level, VDD/2}
    vcmi      {Reference}     {OTA and preamplifier input common mode}
    ibias     {Bias input}    {Bias current into the stage}
    rst_n     {Digital input} {Controller reset, active low. The first conversion after release is phase a}
    test_en   {Digital input} {Test mode, active high}
    test_sel0 {Digital input} {Unit under test, bit 0}
    test_sel1 {Digital input} {Unit under test, bit 1}
    test_sel2 {Digital input} {Unit under test, bit 2}
    vresp     {Analog output} {Positive residue, 1.6 Vpp differential full scale about VCM}
    vresn     {Analog output} {Negative residue}
    code0     {Digital output} {Code applied by the DAC, bit 0 (0 to 6)}
    code1     {Digital output} {Code applied by the DAC, bit 1}
    code2     {Digital output} {Code applied by the DAC, bit 2}
    phase     {Digital output} {Test phase, low for a and high for b}
    vdd       {Supply}        {Supply, 1.7 to 1.9 V}
    vss       {Supply}        {Ground}
}

proc datasheet::block_ports {} {
    variable root
    variable pins
    set path [file join $root netlist rumdac_stage.sp]
    set text [regsub -all {\n\+} [slurp $path] " "]
    if {![regexp -line {^\.subckt\s+rumdac_stage\s+(.*)$} $text -> ports]} {
        table::fail "$path has no rumdac_stage subcircuit"
    }
    set described [dict create]
    foreach {name direction meaning} $pins {
        dict set described $name [list $direction $meaning]
    }
    set rows {}
    foreach port $ports {
        if {![dict exists $described $port]} {
            table::fail "pin $port of rumdac_stage has no description"
        }
        lassign [dict get $described $port] direction meaning
        lappend rows [list "`$port`" $direction $meaning]
    }
    foreach port [dict keys $described] {
        if {$port ni $ports} {
            table::fail "$port is described but is no pin of rumdac_stage"
        }
    }
    return [list "netlist/rumdac_stage.sp" \
        "The subcircuit `rumdac_stage` has the pins below, in the order of its definition.\n\n[md_table {Pin Direction Meaning} $rows]"]
}

proc datasheet::timing_params {name} {
    variable root
    set path [file join $root bench $name]
    set params {}
    foreach {- key value} [regexp -all -inline {(\w+)=([0-9.]+)n} [slurp $path]] {
        dict set params $key $value
    }
    foreach key {per t1f tsf t2r t2f t2dr t2df} {
        if {![dict exists $params $key]} {
            table::fail "$path has no $key"
        }
    }
    return $params
}

proc datasheet::block_timing {} {
    set rates {}
    foreach name {timing_10m.sp timing_20m.sp} {
        lappend rates [timing_params $name]
    }
    set labels {
        "Period"
        "CK1 rise / fall"
        "CKS rise / fall"
        "CK2 rise / fall"
        "CK2D rise / fall"
        "CKS fall to CK2 rise (preamplifier)"
        "CK2 rise to CK2D rise"
        "CK2D rise to CK2 fall (amplify)"
        "CK2 fall to CK2D fall"
    }
    set columns {}
    foreach params $rates {
        dict with params {
            lappend columns [list [format %.1f $per] \
                "0.0 / [format %.1f $t1f]" \
                "0.0 / [format %.1f $tsf]" \
                "[format %.1f $t2r] / [format %.1f $t2f]" \
                "[format %.1f $t2dr] / [format %.1f $t2df]" \
                [format %.1f [expr {$t2r - $tsf}]] \
                [format %.1f [expr {$t2dr - $t2r}]] \
                [format %.1f [expr {$t2f - $t2dr}]] \
                [format %.1f [expr {$t2df - $t2f}]]]
        }
    }
    set rows {}
    foreach label $labels fast [lindex $columns 0] slow [lindex $columns 1] {
        lappend rows [list $label $fast $slow]
    }
    return [list "bench/timing_10m.sp, bench/timing_20m.sp" \
        "The edges below are those of the benches, in ns from the start of each conversion.\n\n[md_table {Edge {10 MS/s (ns)} {20 MS/s (ns)}} $rows]"]
}

proc datasheet::block_corners {config} {
    set rows {}
    foreach corner [config_entries $config corner] {
        set passives "typical"
        if {[dict exists $corner res]} {
            set passives "[dict get $corner res] R, [dict get $corner cap] C"
        }
        lappend rows [list [dict get $corner name] [dict get $corner process] \
            [dict get $corner vdd] [dict get $corner temp] $passives]
    }
    return [list $config \
        "Every row of the specification is judged at the corners below unless it names its own.\n\n[md_table {Corner Process {VDD (V)} {Temperature (C)} Passives} $rows]"]
}

# Values of one row over the runs, each corner or sample from the first
# run that holds it: {value where run} each
proc datasheet::row_values {runs name} {
    set found {}
    set taken {}
    foreach run $runs {
        set here {}
        foreach entry [dict get $run values] {
            if {[dict get $entry row] ne $name || [dict get $entry where] in $taken} continue
            lappend found [list [dict get $entry value] [dict get $entry where] $run]
            lappend here [dict get $entry where]
        }
        lappend taken {*}$here
    }
    return $found
}

# The worst of a run's own values must be what its table.md printed
proc datasheet::check_worst {run row} {
    set values {}
    foreach entry [dict get $run values] {
        if {[dict get $entry row] eq [dict get $row name]} {
            lappend values [dict get $entry value]
        }
    }
    if {$values eq ""} return
    set about [expr {[dict exists $row about] ? [dict get $row about] : [dict get $row name]}]
    foreach entry [dict get $run table] {
        if {[dict get $entry about] ne $about} continue
        set printed [dict get $entry worst]
        set mine [worst $row $values]
        # A row with no limit has no worst, and the sign-off table prints
        # one of its values, which must be among those read here
        if {![dict exists $row min] && ![dict exists $row max] && $printed ne ""} {
            foreach value $values {
                if {abs($value - $printed) <= 1e-4 * max(abs($value), 1e-9)} {
                    return
                }
            }
        }
        if {$printed eq "" || abs($mine - $printed) > 1e-4 * max(abs($mine), 1e-9)} {
            table::fail "[dict get $run dir]: the worst [dict get $row name] of spec/values.csv is $mine, spec/table.md gives '$printed'"
        }
        return
    }
    table::fail "[dict get $run dir]: spec/values.csv holds [dict get $row name], which spec/table.md does not list"
}

# Result of every specification row of every configuration
proc datasheet::block_spec {configs} {
    set rows {}
    set corner_rows {}
    set header {}
    set sources {}
    foreach {config runs} $configs {
        lappend sources $config
        foreach run $runs {
            lappend sources "[show [dict get $run dir]]/spec/table.md" "[show [dict get $run dir]]/spec/values.csv"
        }
        set corners [lmap corner [config_entries $config corner] {dict get $corner name}]
        set header $corners
        foreach row [config_entries $config spec] {
            set name [dict get $row name]
            set unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]
            set stretch [expr {[dict exists $row stretch] && [dict get $row stretch] ? ", stretch" : ""}]
            set about [expr {[dict exists $row about] ? [dict get $row about] : $name}]
            set label "[string map {* \\* | \\|} $about] (`[dict get $row figure]`)"
            set limit [limit_text $row]
            if {$unit ne "" && $limit ne "none"} {
                append limit " $unit"
            }
            foreach run $runs {
                check_worst $run $row
            }

            set found [row_values $runs $name]
            if {$found eq ""} {
                set listed 0
                foreach run $runs {
                    foreach entry [dict get $run table] {
                        if {[dict get $entry about] eq $about} {
                            set listed 1
                        }
                    }
                }
                lappend rows [list $label $limit "" "" "" "" "[expr {$listed ? "not measured" : "not run"}]$stretch"]
                continue
            }
            set value [worst $row [lmap item $found {lindex $item 0}]]
            lassign [lsearch -inline -exact -real -index 0 $found $value] - where run
            set margin [margin $row $value]
            set status [expr {$margin eq "" ? "measured" : $margin >= 0 ? "met" : "missed"}]
            lappend rows [list $label $limit "[format %.5g $value] $unit" $where \
                [expr {$margin eq "" ? "none" : "[fmt $margin] $unit"}] \
                [source_of $run [lindex [split [dict get $row figure] .] 0]] "$status$stretch"]

            # Worst value at each corner
            set cells {}
            set measured 0
            foreach corner $corners {
                set values {}
                foreach item $found {
                    if {[lindex [split [lindex $item 1] " ,"] 0] eq $corner} {
                        lappend values [lindex $item 0]
                    }
                }
                if {$values eq ""} {
                    lappend cells ""
                } else {
                    lappend cells [fmt [worst $row $values]]
                    incr measured
                }
            }
            if {$measured > 1} {
                lappend corner_rows [list "`[dict get $row figure]` ($unit)" {*}$cells]
            }
        }
    }
    set text "The table below gives every row of the specification and the project's own rows, with the worst figure over the corners and samples of each row. The margin is the distance from the nearest limit. The source is read from the netlist that each bench simulated.\n\n"
    append text [md_table {Row Limit Worst Corner Margin Source Status} $rows]
    if {$corner_rows ne ""} {
        append text "\n\nThe rows measured at more than one corner read as below at each corner (the worst sample where a row has samples).\n\n"
        append text [md_table [list Figure {*}$header] $corner_rows]
    }
    return [list [join [lsort -unique $sources] ", "] $text]
}

proc datasheet::block_power {runs} {
    set sources {}
    set found [bench_dir $runs power tt]
    if {$found eq ""} {
        set stage [missing "stage power" "the power bench has no run at tt"]
    } else {
        lassign $found run folder
        lappend sources "[show $folder]/run.log"
        set stage "The whole stage draws [fmt [printed [file join $folder run.log] power_mw]] mW from VDD at 10 MS/s and tt, the references, VCM and VCMI excluded ([source_of $run power] core, [run_label $run])."
    }
    set corners {tt ss ss_cold ff}
    set cells {}
    set runs_used {}
    foreach corner $corners {
        set found [bench_dir $runs ota $corner]
        if {$found eq ""} {
            lappend cells "not run"
            continue
        }
        lassign $found run folder
        lappend sources "[show $folder]/run.log"
        lappend cells [fmt [printed [file join $folder run.log] power_mw]]
        set runs_used [lsort -unique [list {*}$runs_used [run_label $run]]]
    }
    if {$runs_used eq ""} {
        set ota [missing "OTA power" "the ota bench has no run"]
    } else {
        set ota "The OTA and CMFB alone draw the power below in the ota bench's settled transient (schematic, [join $runs_used {; }]).\n\n[md_table [list Figure {*}$corners] [list [list {OTA and CMFB (mW)} {*}$cells]]]"
    }
    if {$sources eq ""} {
        set sources [list "spec/power and spec/ota of the stage results"]
    }
    return [list [join $sources ", "] "$stage\n\n$ota"]
}

proc datasheet::block_weights {runs} {
    set found [bench_dir $runs weights tt]
    if {$found eq ""} {
        return [list "spec/weights/tt/weights.dat of the stage results" [missing "test-mode weights" "the weights bench has no run at tt"]]
    }
    lassign $found run folder
    set path ""
    foreach candidate [list [file join $folder weights weights.dat] [file join $folder weights.dat]] {
        if {[file exists $candidate]} {
            set path $candidate
            break
        }
    }
    if {$path eq ""} {
        table::fail "$folder holds no weights.dat"
    }
    set table [table::read $path {unit phase_a phase_b vres_a vres_b csp csn cfp cfn}]
    lassign [weights::ratio_error_pct $table] worst fractions
    set cap_sum 0.0
    foreach row $table {
        dict with row {
            set cap_sum [expr {$cap_sum + $csp / $cfp + $csn / $cfn}]
        }
    }
    set rows {}
    foreach row $table {- weight fraction} $fractions {
        dict with row {
            set cap_fraction [expr {($csp / $cfp + $csn / $cfn) / $cap_sum}]
        }
        lappend rows [list [expr {int([dict get $row unit])}] \
            [format %.2f [expr {1e3 * [dict get $row vres_a]}]] [format %.2f [expr {1e3 * [dict get $row vres_b]}]] \
            [format %.3f [expr {1e3 * $weight}]] [format %.6f $fraction] [format %.6f $cap_fraction]]
    }
    set text "The weights of one run of the weights bench at tt are listed below ([source_of $run weights] core, [run_label $run]). The worst relative error of a weight fraction against its capacitance fraction is [format %.4f $worst] %.\n\n"
    append text [md_table {Unit {Vres(a) (mV)} {Vres(b) (mV)} {W (mV)} {Weight fraction} {Capacitance fraction}} $rows]
    return [list [show $path] $text]
}

proc datasheet::block_calibration {model} {
    set path [file join $model figures_tt.txt]
    set names {model.residue_error_mv model.sndr_20msps_db calib.inl_cal_lsb calib.inl_uncal_lsb}
    if {![file exists $path]} {
        return [list [show $path] [missing "model figures" "[show $path] does not exist"]]
    }
    set figures [read_figures $path $names]
    set text "The model at tt reads an INL of [fmt [dict get $figures calib.inl_cal_lsb]] LSB after calibration and [fmt [dict get $figures calib.inl_uncal_lsb]] LSB with nominal weights (model, `make model`, [show $path] of [dated $path], datasheet generated at commit $datasheet::commit). The row of the specification is judged at ss on three mismatch samples, in section 5."
    return [list [show $path] $text]
}

# Parameters of each corner from the sign-off run's model bench, or from
# make model where the sign-off run has none
proc datasheet::block_parameters {runs model corners} {
    set names {}
    set sources {}
    set labels {}
    foreach corner $corners {
        set found [bench_dir $runs model $corner]
        if {$found ne "" && [file exists [file join [lindex $found 1] model_parameters.txt]]} {
            lassign $found run folder
            set path [file join $folder model_parameters.txt]
            lappend labels "$corner from [run_label $run]"
        } else {
            set path [file join $model parameters_$corner.txt]
            if {[file exists $path]} {
                lappend labels "$corner from `make model` of [dated $path]"
            }
        }
        lappend sources [show $path]
        if {[file exists $path]} {
            set columns($corner) [read_pairs $path]
            foreach name [dict keys $columns($corner)] {
                if {$name ni $names} {
                    lappend names $name
                }
            }
        } else {
            lappend labels "$corner not run"
        }
    }
    if {[llength [array names columns]] == 0} {
        return [list [join $sources ", "] [missing "model parameters" "no model parameters were found for any corner"]]
    }
    set rows {}
    foreach name $names {
        set row [list "`$name`"]
        foreach corner $corners {
            if {![info exists columns($corner)]} {
                lappend row "not run"
            } elseif {[dict exists $columns($corner) $name]} {
                lappend row [fmt [dict get $columns($corner) $name]]
            } else {
                lappend row "not given"
            }
        }
        lappend rows $row
    }
    # Corners that share a source are named together
    set groups [dict create]
    foreach label $labels {
        regexp {^(\S+) (.*)$} $label -> corner rest
        dict lappend groups $rest $corner
    }
    set parts {}
    dict for {rest corners_of} $groups {
        lappend parts "[join $corners_of {, }] $rest"
    }
    set text "The model takes the parameters below at each corner, in SI units ([join $parts {; }]).\n\n"
    append text [md_table [list Parameter {*}$corners] $rows]
    return [list [join $sources ", "] $text]
}

proc datasheet::model_stamp {path} {
    variable commit
    return "`make model`, [show $path] of [dated $path], datasheet generated at commit $commit"
}

proc datasheet::fig_residue {model png} {
    set path [file join $model residue_tt.dat]
    if {![file exists $path]} {
        return [list [show $path] [figure_missing $png "residue transfer curve" "[show $path] does not exist"]]
    }
    set rows [table::read $path {vin vref code_transistor vres_transistor code_model vres_model}]
    set sorted {}
    foreach row $rows {
        lappend sorted [list [dict get $row vin] $row]
    }
    set rows [lmap pair [lsort -real -index 0 $sorted] {lindex $pair 1}]
    set data {}
    set previous ""
    set worst 0.0
    foreach row $rows {
        dict with row {
            if {$previous ne "" && $code_model != $previous} {
                lappend data {}
            }
            set previous $code_model
            set difference [expr {1e3 * ($vres_model - $vres_transistor)}]
            set worst [expr {max($worst, abs($difference))}]
            lappend data [list $vin $vres_model $vres_transistor $difference]
        }
    }
    plot residue.gp $png [dict create datafile [write_data residue.dat $data] \
        heading "Residue transfer curve, tt, model and transistors"]
    set caption "Residue against the differential input at tt at [llength $rows] DC inputs. The line joins the model's residues within each code, and the points are the transistor stage's. The lower panel gives the model less the transistors, at most [format %.3f $worst] mV in this file. Source: model and transistors, [model_stamp $path]."
    return [list [show $path] [figure_block $png "Residue transfer curve" $caption]]
}

proc datasheet::fig_settling {runs timing png} {
    set found [bench_dir $runs settle tt]
    if {$found eq ""} {
        return [list "spec/settle/tt of the stage results" [figure_missing $png "residue settling" "the settle bench has no run at tt"]]
    }
    lassign $found run folder
    set files [list [file join $folder settle_wave0] [file join $folder settle_wave1]]
    foreach path $files {
        if {![file exists $path]} {
            return [list [show $path] [figure_missing $png "residue settling" "[show $path] does not exist, so the run predates the waveform"]]
        }
    }
    set normal [read_wave [lindex $files 0] {vres held ck2}]
    set reference [read_wave [lindex $files 1] {vres held ck2}]
    set result [settling $normal $reference {5 6 7}]
    set printed [printed [file join $folder run.log] error_late_mv]
    set late [dict get $result late_mv]
    if {abs($late - $printed) > 0.002 + 0.01 * $printed} {
        table::fail "the settle waveforms give [format %.4f $late] mV at CK2 fall, the bench printed $printed mV"
    }
    set names {}
    foreach {k points} [dict get $result curves] {
        lappend names [write_data settling_$k.dat $points]
    }
    set ck2d [expr {[dict get $timing t2dr] - [dict get $timing t2r]}]
    set source [source_of $run settle]
    plot settling.gp $png [dict create files [join $names " "] ck2d $ck2d \
        conversions "5 6 7" steps "-FS +FS -FS" \
        amplify [dict get $result amplify_ns] limit 0.8 \
        heading "Residue settling at 10 MS/s, tt, $source core"]
    set caption "Differential residue of conversions 5 (to -FS), 6 (to +FS) and 7 (to -FS) of the settle bench at tt, from CK2 rise. Conversions 5 and 7 take the same step from the output reset. CK2D rises [format %.1f $ck2d] ns later (bench/timing_10m.sp), and the next stage samples at CK2 fall. The lower panel gives the output's distance from the reference run's output, whose amplify phase lasts 1 us. At 0.2 ns before CK2 falls the worst is [format %.3f $late] mV (`error_late_mv`). Source: $source core, [run_label $run]."
    return [list [join [lmap path $files {show $path}] ", "] [figure_block $png "Residue settling" $caption]]
}

proc datasheet::fig_loop {runs png} {
    set names {}
    set labels {}
    set sources {}
    set used {}
    foreach corner {tt ss ss_cold ff} {
        set found [bench_dir $runs ota $corner]
        if {$found eq ""} continue
        lassign $found run folder
        set path [file join $folder loopdm.txt]
        set rows {}
        set number 0
        foreach line [split [string trim [slurp $path]] "\n"] {
            incr number
            if {[llength $line] != 4} {
                table::fail "$path line $number has [llength $line] fields, not 4 (frequency, |T|, phase, |A|)"
            }
            lassign $line frequency magnitude phase
            foreach value $line {
                number $value "$path line $number"
            }
            if {$magnitude <= 0} {
                table::fail "$path line $number has |T| = $magnitude"
            }
            lappend rows [list $frequency [expr {20.0 * log10($magnitude)}] $phase]
        }
        lappend names [write_data loop_$corner.dat $rows]
        lappend labels $corner
        lappend sources [show $path]
        set used [lsort -unique [list {*}$used [run_label $run]]]
    }
    if {$names eq ""} {
        return [list "spec/ota/CORNER/loopdm.txt of the stage results" [figure_missing $png "OTA loop gain" "the ota bench has no run"]]
    }
    plot loop.gp $png [dict create files [join $names " "] labels [join $labels " "] \
        heading "OTA differential loop gain, [join $labels {, }], schematic"]
    set caption "Differential loop gain of the OTA at the stage's feedback factor with its real loads, by Middlebrook's injection, at [join $labels {, }]. The phase margin is 180 degrees plus the phase where the gain crosses 0 dB. Source: schematic OTA and CMFB with the core's switch devices, [join $used {; }]."
    return [list [join $sources ", "] [figure_block $png "OTA loop gain and phase" $caption]]
}

proc datasheet::fig_inl {model png} {
    set path [file join $model inl_tt.dat]
    if {![file exists $path]} {
        return [list [show $path] [figure_missing $png "INL" "[show $path] does not exist"]]
    }
    set data {}
    foreach row [table::read $path {code inl_cal_lsb inl_uncal_lsb}] {
        lappend data [list [dict get $row code] [dict get $row inl_cal_lsb] [dict get $row inl_uncal_lsb]]
    }
    plot inl.gp $png [dict create datafile [write_data inl.dat $data] heading "INL at 10 bits, tt, model"]
    set caption "INL of the model at tt with nominal weights and after calibration with test-mode weights. Source: model, [model_stamp $path]."
    return [list [show $path] [figure_block $png "INL before and after calibration" $caption]]
}

proc datasheet::fig_held {runs timing cycles png} {
    set found [bench_dir $runs sfdr tt]
    if {$found eq ""} {
        return [list "spec/sfdr/tt/sfdr.dat of the stage results" [figure_missing $png "held-sample spectrum" "the sfdr bench has no run at tt"]]
    }
    lassign $found run folder
    set path [file join $folder sfdr.dat]
    set spectrum [held_spectrum $path $cycles]
    set printed [printed [file join $folder post.log] sfdr_dbc]
    if {abs([dict get $spectrum sfdr] - $printed) > 0.01} {
        table::fail "the spectrum of $path gives [format %.3f [dict get $spectrum sfdr]] dBc, the bench printed $printed dBc"
    }
    set rate [expr {1e3 / [dict get $timing per]}]
    set count [dict get $spectrum count]
    set data {}
    foreach {bin level} [dict get $spectrum bins] {
        lappend data [list [expr {$bin * $rate / $count}] $level]
    }
    set source [source_of $run sfdr]
    plot spectrum.gp $png [dict create datafile [write_data held_spectrum.dat $data] \
        ylabel "Level (dBc)" bottom -140 \
        heading "Held-sample spectrum, 4.9 MHz input, tt, $source core"]
    set caption "Spectrum of $count held samples (the summing-node charge frozen at CK1 fall) of a 1.6 Vpp sine with $cycles cycles in the record, at 10 MS/s and tt, with no window. The SFDR is [format %.2f [dict get $spectrum sfdr]] dBc. Source: $source core, [run_label $run]."
    return [list [show $path] [figure_block $png "Held-sample spectrum" $caption]]
}

proc datasheet::fig_model20 {model png} {
    set path [file join $model spectrum_20msps_tt.dat]
    if {![file exists $path]} {
        return [list [show $path] [figure_missing $png "20 MS/s model spectrum" "[show $path] does not exist"]]
    }
    # The DC bin holds the output's mid-scale code, which is no signal
    set data {}
    foreach row [table::read $path {bin dbfs}] {
        if {[dict get $row bin] > 0} {
            lappend data [list [dict get $row bin] [dict get $row dbfs]]
        }
    }
    plot spectrum.gp $png [dict create datafile [write_data model_spectrum.dat $data] \
        ylabel "Level (dBFS)" xlabel "Bin" bottom -160 \
        heading "Spectrum at 20 MS/s, tt, model"]
    set sndr ""
    set figures [file join $model figures_tt.txt]
    if {[file exists $figures]} {
        set sndr " The SNDR is [fmt [dict get [read_figures $figures model.sndr_20msps_db] model.sndr_20msps_db]] dB ([show $figures])."
    }
    set caption "Output spectrum of the model with the ideal 9-bit back end at 20 MS/s and tt.$sndr Source: model, [model_stamp $path]."
    return [list [show $path] [figure_block $png "Model spectrum at 20 MS/s" $caption]]
}

proc datasheet::fig_core {png} {
    variable commit
    if {![file exists $png]} {
        return [list [show $png] [missing "drawn core" "[show $png] does not exist"]]
    }
    set caption "The MDAC core as `make layout` draws it with Magic (layout/mdac.tcl), plotted with KLayout. No corner applies. Source: drawn layout, [show $png] of [dated $png], datasheet generated at commit $commit."
    return [list [show $png] [figure_block $png "Drawn MDAC core" $caption]]
}

proc datasheet::block_runs {configs model} {
    set rows {}
    foreach {config runs dirs} $configs {
        foreach dir $dirs {
            set run ""
            foreach candidate $runs {
                if {[dict get $candidate dir] eq $dir} {
                    set run $candidate
                }
            }
            if {$run eq ""} {
                lappend rows [list $config [show $dir] "not run" "" ""]
            } else {
                lappend rows [list $config [show $dir] "`[dict get $run how]`" [dict get $run date] [dict get $run verdict]]
            }
        }
    }
    set model_files [glob -nocomplain [file join $model *]]
    if {$model_files eq ""} {
        lappend rows [list "make model" [show $model] "not run" "" ""]
    } else {
        set newest [tcl::mathfunc::max {*}[lmap path $model_files {file mtime $path}]]
        lappend rows [list "make model" [show $model] "`make model`" "newest file of [clock format $newest -format {%Y-%m-%d %H:%M UTC} -gmt 1]" ""]
    }
    set text "The generated parts of this datasheet were read from the results below, at commit $datasheet::commit.\n\n"
    append text [md_table {Configuration Folder Run Date Verdict} $rows]
    return [list "report.json and spec/values.csv of each folder" $text]
}

# ----------------------------------------------------------------------
# Script
# ----------------------------------------------------------------------

proc datasheet::commit_label {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} head]} {
        table::fail "git rev-parse failed: $head"
    }
    if {[catch {exec git -C $root status --porcelain} changes]} {
        table::fail "git status failed: $changes"
    }
    return [expr {[string trim $changes] eq "" ? $head : "$head + uncommitted changes"}]
}

proc datasheet::main {argv} {
    variable root
    variable work
    variable commit
    variable not_run

    set options [dict create -signoff build/signoff/rumdac -core build/signoff/mdac_core \
        -model build/model -work build/datasheet -doc doc/datasheet.md -only all]
    if {[llength $argv] % 2 != 0} {
        table::fail "usage: tclsh doc/datasheet.tcl \[-signoff DIRS\] \[-core DIRS\] \[-model DIR\] \[-work DIR\] \[-doc FILE\] \[-only all|model\]"
    }
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            table::fail "unknown option $key"
        }
        dict set options $key $value
    }
    set absolute [paths $options]
    dict with absolute {}

    set commit [commit_label]
    set work $work_dir
    file delete -force $work
    file mkdir $work

    # The model's plots alone, for make model, leaving the text as it is
    set only [dict get $options -only]
    if {$only ni {all model}} {
        table::fail "-only takes all or model, not '$only'"
    }
    if {$only eq "model"} {
        set docdir [file dirname $doc_path]
        fig_residue $model_dir [file join $docdir residue_transfer.png]
        fig_inl $model_dir [file join $docdir inl.png]
        fig_model20 $model_dir [file join $docdir model_spectrum_20msps.png]
        if {[llength $not_run] > 0} {
            table::fail "model plots not made: [join $not_run {; }]"
        }
        puts "datasheet: model plots in [show $docdir] at commit $commit"
        return
    }

    set stage_runs [load_runs $signoff_dirs signoff/rumdac.toml]
    set core_runs [load_runs $core_dirs signoff/mdac_core.toml]
    set corners [lmap corner [config_entries signoff/rumdac.toml corner] {dict get $corner name}]
    set timing [timing_params timing_10m.sp]

    set post ""
    foreach bench [config_entries signoff/rumdac.toml bench] {
        if {[dict get $bench name] eq "sfdr" && [dict exists $bench post]} {
            set post [dict get $bench post]
        }
    }
    if {![regexp {sfdr\.dat\s+(\d+)} $post -> cycles]} {
        table::fail "the sfdr bench of signoff/rumdac.toml gives no cycle count"
    }

    set docdir [file dirname $doc_path]
    set blocks [dict create]
    dict set blocks ports       [block_ports]
    dict set blocks timing      [block_timing]
    dict set blocks corners     [block_corners signoff/rumdac.limits.toml]
    dict set blocks spec        [block_spec [list signoff/rumdac.toml $stage_runs signoff/mdac_core.toml $core_runs]]
    dict set blocks power       [block_power $stage_runs]
    dict set blocks weights     [block_weights $stage_runs]
    dict set blocks calibration [block_calibration $model_dir]
    dict set blocks parameters  [block_parameters $stage_runs $model_dir $corners]
    dict set blocks fig_residue [fig_residue $model_dir [file join $docdir residue_transfer.png]]
    dict set blocks fig_settling [fig_settling $stage_runs $timing [file join $docdir residue_settling.png]]
    dict set blocks fig_loop    [fig_loop $stage_runs [file join $docdir ota_loop_gain.png]]
    dict set blocks fig_inl     [fig_inl $model_dir [file join $docdir inl.png]]
    dict set blocks fig_held    [fig_held $stage_runs $timing $cycles [file join $docdir held_spectrum.png]]
    dict set blocks fig_model20 [fig_model20 $model_dir [file join $docdir model_spectrum_20msps.png]]
    dict set blocks fig_core    [fig_core [file join $docdir mdac_core.png]]
    dict set blocks runs        [block_runs [list signoff/rumdac.toml $stage_runs $signoff_dirs \
        signoff/mdac_core.toml $core_runs $core_dirs] $model_dir]

    set text [fill [slurp $doc_path] $blocks]
    set channel [open $doc_path w]
    puts -nonewline $channel $text
    close $channel

    puts "datasheet: wrote [show $doc_path] at commit $commit"
    foreach item $not_run {
        puts "datasheet: not run: $item"
    }
}

proc datasheet::paths {options} {
    variable root
    set absolute [dict create]
    foreach {key name} {-signoff signoff_dirs -core core_dirs} {
        dict set absolute $name [lmap dir [dict get $options $key] {file normalize [file join $root $dir]}]
    }
    foreach {key name} {-model model_dir -work work_dir -doc doc_path} {
        dict set absolute $name [file normalize [file join $root [dict get $options $key]]]
    }
    return $absolute
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    table::main {
        datasheet::main $argv
    }
}
