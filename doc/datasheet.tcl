# ----------------------------------------------------------------------
# datasheet.tcl   Generated tables and plots of the datasheet
# ----------------------------------------------------------------------
# Usage: tclsh doc/datasheet.tcl [-signoff DIR] [-core DIR] [-model DIR]
#        [-work DIR] [-doc FILE] [-only all|model]
# The sign-off tables are pasted as spec/table.md and spec/values.csv hold
# them. A result that does not exist is written as not run; one that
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
# Files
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

# "name value" a line, as model_parameters.txt
proc datasheet::read_pairs {path} {
    set pairs {}
    set number 0
    foreach line [split [slurp $path] "\n"] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 2 || [dict exists $pairs [lindex $line 0]]} {
            table::fail "$path line $number: '$line' is not a new name and a value"
        }
        dict set pairs [lindex $line 0] [number [lindex $line 1] "$path line $number"]
    }
    if {[dict size $pairs] == 0} {
        table::fail "$path holds no values"
    }
    return $pairs
}

# Last value printed as "name = value" in a log
proc datasheet::printed {path name} {
    set found ""
    foreach line [split [slurp $path] "\n"] {
        regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $line -> found
    }
    if {$found eq ""} {
        table::fail "$path prints no $name"
    }
    return [number $found "$name in $path"]
}

proc datasheet::md_table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines "\n"]
}

# ----------------------------------------------------------------------
# Sign-off results
# ----------------------------------------------------------------------

# The run in dir: how it was made, its date and verdict, or "" if absent
proc datasheet::run_of {dir config} {
    variable commit
    set report [file join $dir report.json]
    set values [file join $dir spec values.csv]
    if {[file exists $report]} {
        if {[catch {json::json2dict [slurp $report]} data] || ![dict exists $data verdict]} {
            table::fail "$report is not a sign-off report"
        }
        set label "`signoff run $config` in [show $dir], report.json of [dated $report], SIGNOFF [dict get $data verdict]"
    } elseif {[file exists $values]} {
        set label "`signoff sim $config` in [show $dir], spec/values.csv of [dated $values], a bench run and no sign-off"
    } else {
        return ""
    }
    return "$label, datasheet generated at commit $commit"
}

proc datasheet::block_spec {config dir} {
    set run [run_of $dir $config]
    set table [file join $dir spec table.md]
    set values [file join $dir spec values.csv]
    if {$run eq ""} {
        return [list "[show $dir]/spec" [missing "$config results" "[show $dir] holds no sign-off run"]]
    }
    set lines [split [string trim [slurp $values]] "\n"]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        table::fail "$values has the header '[lindex $lines 0]'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            table::fail "$values: '$line' is not five fields"
        }
        number [lindex $fields 2] $values
        lappend rows [lreplace $fields 0 0 "`[lindex $fields 0]`"]
    }
    set text "The sign-off tool's own table ($run) is given below as it wrote it.\n\n"
    append text [string trim [slurp $table]]
    append text "\n\nThe figures behind that table, one a corner and sample, are those of its spec/values.csv.\n\n"
    append text [md_table {Row Where Value Unit Netlist} $rows]
    return [list "[show $table], [show $values]" $text]
}

# First run folder of a bench at a corner, or ""
proc datasheet::bench_dir {dir bench corner} {
    set folder [file join $dir spec $bench $corner]
    return [expr {[file isdirectory $folder] ? $folder : ""}]
}

# ----------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------

# wrdata of several vectors: time and value for each name
proc datasheet::read_wave {path names} {
    set wave [dict create time {}]
    set number 0
    foreach line [split [string trim [slurp $path]] "\n"] {
        incr number
        if {[llength $line] != 2 * [llength $names]} {
            table::fail "$path line $number has [llength $line] fields"
        }
        dict lappend wave time [number [lindex $line 0] "$path line $number"]
        foreach name $names {- value} $line {
            dict lappend wave $name [number $value "$path line $number"]
        }
    }
    if {[llength [dict get $wave time]] < 10} {
        table::fail "$path holds too few points"
    }
    return $wave
}

proc datasheet::crossings {times values level direction} {
    set found {}
    foreach t0 [lrange $times 0 end-1] v0 [lrange $values 0 end-1] t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {($direction eq "rise" && $v0 < $level && $v1 >= $level) || ($direction eq "fall" && $v0 > $level && $v1 <= $level)} {
            lappend found [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    return $found
}

proc datasheet::value_at {times values t} {
    set index [lsearch -sorted -real -bisect $times $t]
    if {$index < 0 || $index >= [llength $times] - 1} {
        table::fail "time $t is outside the waveform"
    }
    lassign [lrange $times $index $index+1] t0 t1
    lassign [lrange $values $index $index+1] v0 v1
    return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# ----------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------

proc datasheet::write_data {name rows} {
    variable work
    set path [file join $work $name]
    table::write_lines $path [lmap row $rows {join $row " "}]
    return $path
}

proc datasheet::plot {script png settings} {
    variable root
    if {[auto_execok gnuplot] eq ""} {
        table::fail "gnuplot is not on PATH (Debian gnuplot-nox)"
    }
    dict set settings outfile $png
    dict set settings plotdir [file join $root doc plot]
    set assignments {}
    dict for {name value} $settings {
        lappend assignments "$name='[string map {' ''} $value]'"
    }
    file delete $png
    if {[catch {exec gnuplot -e [join $assignments "; "] [file join $root doc plot $script] 2>@1} output]
            || [string trim $output] ne "" || ![file exists $png]} {
        table::fail "gnuplot $script: $output"
    }
}

proc datasheet::figure_block {png alt caption} {
    variable figure
    incr figure
    return "!\[$alt\]([file tail $png])\n\nFigure $figure. $caption"
}

proc datasheet::fig_residue {model png} {
    set path [file join $model residue_tt.dat]
    if {![file exists $path]} {
        return [list [show $path] [missing "residue transfer curve" "[show $path] does not exist"]]
    }
    set rows [lsort -real -index 0 [lmap row [table::read $path {vin vres_transistor code_model vres_model}] {
        dict with row {list $vin $vres_model $vres_transistor [expr {1e3 * ($vres_model - $vres_transistor)}] $code_model}
    }]]
    set data {}
    set previous ""
    foreach row $rows {
        if {$previous ne "" && [lindex $row 4] != $previous} {
            lappend data {}
        }
        set previous [lindex $row 4]
        lappend data [lrange $row 0 3]
    }
    plot residue.gp $png [dict create datafile [write_data residue.dat $data] \
        heading "Residue transfer curve, tt, model and transistors"]
    set caption "Residue against the differential input at tt at [llength $rows] DC inputs. The line joins the model's residues within each code, and the points are the transistor stage's. The lower panel gives the model less the transistors. Source: model and transistors, `make model`, [show $path] of [dated $path], datasheet generated at commit $datasheet::commit."
    return [list [show $path] [figure_block $png "Residue transfer curve" $caption]]
}

# Conversions 5 to 7 of the settle bench from CK2 rise, and each one's
# distance from the reference run's output 0.2 ns before its CK2 fall
proc datasheet::fig_settling {dir timing png} {
    set folder [bench_dir $dir settle tt]
    set files [list [file join $folder settle_wave0] [file join $folder settle_wave1]]
    if {$folder eq "" || ![file exists [lindex $files 1]]} {
        return [list "[show $dir]/spec/settle/tt" [missing "residue settling" "the settle bench left no waveforms at tt"]]
    }
    foreach name {normal reference} path $files {
        set wave($name) [read_wave $path {vres held ck2}]
        set clock [dict get $wave($name) ck2]
        set half [expr {[tcl::mathfunc::max {*}$clock] / 2.0}]
        set rises($name) [crossings [dict get $wave($name) time] $clock $half rise]
        set falls($name) [crossings [dict get $wave($name) time] $clock $half fall]
        if {[llength $falls($name)] < 8} {
            table::fail "$path has [llength $falls($name)] CK2 falls, not 8"
        }
    }
    set names {}
    foreach k {5 6 7} {
        set target [value_at [dict get $wave(reference) time] [dict get $wave(reference) vres] [expr {[lindex $falls(reference) $k] - 0.2e-9}]]
        set rise [lindex $rises(normal) $k]
        set fall [lindex $falls(normal) $k]
        set points {}
        foreach t [dict get $wave(normal) time] value [dict get $wave(normal) vres] {
            if {$t >= $rise - 1e-9 && $t <= $fall} {
                lappend points [list [expr {1e9 * ($t - $rise)}] $value [expr {max(1e-4, 1e3 * abs($value - $target))}]]
            }
        }
        lappend names [write_data settling_$k.dat $points]
    }
    set ck2d [expr {[dict get $timing t2dr] - [dict get $timing t2r]}]
    plot settling.gp $png [dict create files [join $names " "] ck2d $ck2d conversions "5 6 7" \
        steps "-FS +FS -FS" amplify [expr {1e9 * ($fall - $rise)}] limit 0.8 \
        heading "Residue settling at 10 MS/s, tt, extracted core"]
    set caption "Differential residue of conversions 5 (to -FS), 6 (to +FS) and 7 (to -FS) of the settle bench at tt, from CK2 rise. CK2D rises [format %.1f $ck2d] ns later, and the next stage samples at CK2 fall. The lower panel gives the output's distance from the reference run's output 0.2 ns before its CK2 fall, whose amplify phase lasts 1 us. Source: extracted core, [run_of $dir signoff/rumdac.toml]."
    return [list [join [lmap path $files {show $path}] ", "] [figure_block $png "Residue settling" $caption]]
}

proc datasheet::fig_loop {dir png} {
    set names {}
    set corners {}
    foreach corner {tt ss ss_cold ff} {
        set folder [bench_dir $dir ota $corner]
        if {$folder eq ""} continue
        set rows {}
        foreach line [split [string trim [slurp [file join $folder loopdm.txt]]] "\n"] {
            lassign $line frequency magnitude phase
            if {[llength $line] != 4 || ![string is double -strict $magnitude] || $magnitude <= 0} {
                table::fail "[show $folder]/loopdm.txt: '$line' is not frequency, |T|, phase and |A|"
            }
            lappend rows [list $frequency [expr {20.0 * log10($magnitude)}] $phase]
        }
        lappend names [write_data loop_$corner.dat $rows]
        lappend corners $corner
    }
    if {$names eq ""} {
        return [list "[show $dir]/spec/ota" [missing "OTA loop gain" "the ota bench has no run"]]
    }
    plot loop.gp $png [dict create files [join $names " "] labels [join $corners " "] \
        heading "OTA differential loop gain, [join $corners {, }], schematic"]
    set caption "Differential loop gain of the OTA at the stage's feedback factor with its real loads, by Middlebrook's injection, at [join $corners {, }]. The phase margin is 180 degrees plus the phase where the gain crosses 0 dB. Source: schematic OTA and CMFB with the core's switch devices, [run_of $dir signoff/rumdac.toml]."
    return [list "[show $dir]/spec/ota/*/loopdm.txt" [figure_block $png "OTA loop gain and phase" $caption]]
}

proc datasheet::fig_inl {model png} {
    set path [file join $model inl_tt.dat]
    if {![file exists $path]} {
        return [list [show $path] [missing "INL" "[show $path] does not exist"]]
    }
    set data [lmap row [table::read $path {code inl_cal_lsb inl_uncal_lsb}] {dict values $row}]
    plot inl.gp $png [dict create datafile [write_data inl.dat $data] heading "INL at 10 bits, tt, model"]
    set caption "INL of the model at tt with nominal weights and after calibration with test-mode weights. Source: model, `make model`, [show $path] of [dated $path], datasheet generated at commit $datasheet::commit."
    return [list [show $path] [figure_block $png "INL before and after calibration" $caption]]
}

proc datasheet::fig_held {dir timing cycles png} {
    set folder [bench_dir $dir sfdr tt]
    if {$folder eq ""} {
        return [list "[show $dir]/spec/sfdr/tt" [missing "held-sample spectrum" "the sfdr bench has no run at tt"]]
    }
    set path [file join $folder sfdr.dat]
    set samples [dict get [sfdr::charge_samples [table::read $path {residue known_a node_a known_b node_b}]] samples]
    set powers [sfdr::spectrum $samples]
    set fundamental [lindex $powers $cycles]
    if {$fundamental <= 0.0} {
        table::fail "$path has no signal at bin $cycles"
    }
    set rate [expr {1e3 / [dict get $timing per]}]
    set data {}
    for {set k 1} {$k < [llength $powers]} {incr k} {
        set power [lindex $powers $k]
        lappend data [list [expr {$k * $rate / [llength $samples]}] \
            [expr {$power > 0.0 ? max(-200.0, 10.0 * log10($power / $fundamental)) : -200.0}]]
    }
    plot spectrum.gp $png [dict create datafile [write_data held_spectrum.dat $data] \
        ylabel "Level (dBc)" bottom -140 heading "Held-sample spectrum, 4.9 MHz input, tt, extracted core"]
    set caption "Spectrum of [llength $samples] held samples (the summing-node charge frozen at CK1 fall) of a 1.6 Vpp sine with $cycles cycles in the record, at 10 MS/s and tt, with no window. Source: extracted core, [run_of $dir signoff/rumdac.toml]."
    return [list [show $path] [figure_block $png "Held-sample spectrum" $caption]]
}

proc datasheet::fig_model20 {model png} {
    set path [file join $model spectrum_20msps_tt.dat]
    if {![file exists $path]} {
        return [list [show $path] [missing "20 MS/s model spectrum" "[show $path] does not exist"]]
    }
    # The DC bin holds the output's mid-scale code, which is no signal
    set data {}
    foreach row [table::read $path {bin dbfs}] {
        if {[dict get $row bin] > 0} {
            lappend data [list [dict get $row bin] [dict get $row dbfs]]
        }
    }
    plot spectrum.gp $png [dict create datafile [write_data model_spectrum.dat $data] \
        ylabel "Level (dBFS)" xlabel "Bin" bottom -160 heading "Spectrum at 20 MS/s, tt, model"]
    set caption "Output spectrum of the model with the ideal 9-bit back end at 20 MS/s and tt. Source: model, `make model`, [show $path] of [dated $path], datasheet generated at commit $datasheet::commit."
    return [list [show $path] [figure_block $png "Model spectrum at 20 MS/s" $caption]]
}

proc datasheet::fig_core {png} {
    if {![file exists $png]} {
        return [list [show $png] [missing "drawn core" "[show $png] does not exist"]]
    }
    set caption "The MDAC core as `make layout` draws it with Magic (layout/mdac.tcl), plotted with KLayout by `make plot`. No corner applies. Source: drawn layout, [show $png] of [dated $png]."
    return [list [show $png] [figure_block $png "Drawn MDAC core" $caption]]
}

# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

# Direction and meaning of every pin of the stage subcircuit
set datasheet::pins {
    vinp      {Analog input}   {Positive input, 1.6 Vpp differential full scale about VCM}
    vinn      {Analog input}   {Negative input}
    ck1       {Clock input}    {Sampling clock. Its fall opens the top-plate switches (the sampling instant), and its rise advances the test phase}
    cks       {Clock input}    {Input-switch clock. Its fall opens the bootstrapped switches and moves the comparator bottom plates to their taps}
    ck2       {Clock input}    {Latch clock. Its rise fires the comparators, and the next stage samples the residue at its fall}
    ck2d      {Clock input}    {Amplify clock. Its rise closes the DAC switches and releases the output reset}
    vrefp     {Reference}      {Upper reference, VCM + 0.4 V at the source}
    vrefn     {Reference}      {Lower reference, VCM - 0.4 V at the source}
    vcm       {Reference}      {Residue common mode and output reset level, VDD/2}
    vcmi      {Reference}      {OTA and preamplifier input common mode}
    ibias     {Bias input}     {Bias current into the stage}
    rst_n     {Digital input}  {Controller reset, active low. The first conversion after release is phase a}
    test_en   {Digital input}  {Test mode, active high}
    test_sel0 {Digital input}  {Unit under test, bit 0}
    test_sel1 {Digital input}  {Unit under test, bit 1}
    test_sel2 {Digital input}  {Unit under test, bit 2}
    vresp     {Analog output}  {Positive residue, 1.6 Vpp differential full scale about VCM}
    vresn     {Analog output}  {Negative residue}
    code0     {Digital output} {Code applied by the DAC, bit 0 (0 to 6)}
    code1     {Digital output} {Code applied by the DAC, bit 1}
    code2     {Digital output} {Code applied by the DAC, bit 2}
    phase     {Digital output} {Test phase, low for a and high for b}
    vdd       {Supply}         {Supply, 1.7 to 1.9 V}
    vss       {Supply}         {Ground}
}

proc datasheet::block_ports {} {
    variable root
    variable pins
    set path [file join $root netlist rumdac_stage.sp]
    if {![regexp -line {^\.subckt\s+rumdac_stage\s+(.*)$} [regsub -all {\n\+} [slurp $path] " "] -> ports]} {
        table::fail "$path has no rumdac_stage subcircuit"
    }
    set described [dict create]
    foreach {name direction meaning} $pins {
        dict set described $name [list $direction $meaning]
    }
    if {[lsort $ports] ne [lsort [dict keys $described]]} {
        table::fail "the pins of rumdac_stage are not the described ones"
    }
    set rows [lmap port $ports {list "`$port`" {*}[dict get $described $port]}]
    return [list "netlist/rumdac_stage.sp" \
        "The subcircuit `rumdac_stage` has the pins below, in the order of its definition.\n\n[md_table {Pin Direction Meaning} $rows]"]
}

proc datasheet::timing_params {name} {
    variable root
    set params {}
    foreach {- key value} [regexp -all -inline {(\w+)=([0-9.]+)n} [slurp [file join $root bench $name]]] {
        dict set params $key $value
    }
    foreach key {per t1f tsf t2r t2f t2dr t2df} {
        if {![dict exists $params $key]} {
            table::fail "bench/$name has no $key"
        }
    }
    return $params
}

proc datasheet::block_timing {} {
    set labels {"Period" "CK1 rise / fall" "CKS rise / fall" "CK2 rise / fall" "CK2D rise / fall"
        "CKS fall to CK2 rise (preamplifier)" "CK2 rise to CK2D rise" "CK2D rise to CK2 fall (amplify)" "CK2 fall to CK2D fall"}
    set columns {}
    foreach name {timing_10m.sp timing_20m.sp} {
        set params [timing_params $name]
        dict with params {
            lappend columns [lmap value [list $per "0.0 $t1f" "0.0 $tsf" "$t2r $t2f" "$t2dr $t2df" [expr {$t2r - $tsf}] \
                [expr {$t2dr - $t2r}] [expr {$t2f - $t2dr}] [expr {$t2df - $t2f}]] {
                join [lmap part $value {format %.1f $part}] " / "
            }]
        }
    }
    set rows [lmap label $labels ten [lindex $columns 0] twenty [lindex $columns 1] {list $label $ten $twenty}]
    return [list "bench/timing_10m.sp, bench/timing_20m.sp" \
        "The edges below are those of the benches, in ns from the start of each conversion.\n\n[md_table {Edge {10 MS/s (ns)} {20 MS/s (ns)}} $rows]"]
}

proc datasheet::block_corners {config} {
    variable root
    set rows {}
    foreach block [lrange [regexp -all -inline {\[\[corner\]\][^\[]*} [slurp [file join $root $config]]] 0 end] {
        set corner [dict create res typical cap ""]
        foreach {- key value} [regexp -all -inline -line {^(\w+)\s*=\s*"?([^"\s]+)"?} $block] {
            dict set corner $key $value
        }
        dict with corner {
            lappend rows [list $name $process $vdd $temp [expr {$cap eq "" ? "typical" : "$res R, $cap C"}]]
        }
    }
    if {$rows eq ""} {
        table::fail "$config has no corners"
    }
    return [list $config \
        "Every row of the specification is judged at the corners below unless it names its own.\n\n[md_table {Corner Process {VDD (V)} {Temperature (C)} Passives} $rows]"]
}

proc datasheet::block_power {dir} {
    set folder [bench_dir $dir power tt]
    if {$folder eq ""} {
        set stage [missing "stage power" "the power bench has no run at tt"]
    } else {
        set stage "The whole stage draws [fmt [printed [file join $folder run.log] power_mw]] mW from VDD at 10 MS/s and tt, the references, VCM and VCMI excluded (extracted core, [run_of $dir signoff/rumdac.toml])."
    }
    set cells {}
    foreach corner {tt ss ss_cold ff} {
        set folder [bench_dir $dir ota $corner]
        lappend cells [expr {$folder eq "" ? "not run" : [fmt [printed [file join $folder run.log] power_mw]]}]
    }
    set ota "The OTA and CMFB alone draw the power below in the ota bench's settled transient (schematic).\n\n[md_table {Figure tt ss ss_cold ff} [list [list {OTA and CMFB (mW)} {*}$cells]]]"
    return [list "[show $dir]/spec/power/tt/run.log, [show $dir]/spec/ota/*/run.log" "$stage\n\n$ota"]
}

proc datasheet::block_weights {dir} {
    set path [file join [bench_dir $dir weights tt] weights weights.dat]
    if {![file exists $path]} {
        return [list "[show $dir]/spec/weights/tt" [missing "test-mode weights" "the weights bench has no run at tt"]]
    }
    set table [table::read $path {unit vres_a vres_b csp csn cfp cfn}]
    set fractions [lindex [weights::ratio_error_pct $table] 1]
    set total 0.0
    foreach row $table {
        dict with row {set total [expr {$total + $csp / $cfp + $csn / $cfn}]}
    }
    set rows {}
    foreach row $table {- weight fraction} $fractions {
        dict with row {
            lappend rows [list [expr {int($unit)}] [format %.2f [expr {1e3 * $vres_a}]] [format %.2f [expr {1e3 * $vres_b}]] \
                [format %.3f [expr {1e3 * $weight}]] [format %.6f $fraction] [format %.6f [expr {($csp / $cfp + $csn / $cfn) / $total}]]]
        }
    }
    set text "The weights of one run of the weights bench at tt are listed below (extracted core, [run_of $dir signoff/rumdac.toml]).\n\n"
    append text [md_table {Unit {Vres(a) (mV)} {Vres(b) (mV)} {W (mV)} {Weight fraction} {Capacitance fraction}} $rows]
    return [list [show $path] $text]
}

proc datasheet::block_parameters {dir corners} {
    set names {}
    set sources {}
    foreach corner $corners {
        set path [file join [bench_dir $dir model $corner] model_parameters.txt]
        if {[file exists $path]} {
            set columns($corner) [read_pairs $path]
            lappend sources [show $path]
            foreach name [dict keys $columns($corner)] {
                if {$name ni $names} {
                    lappend names $name
                }
            }
        }
    }
    if {$sources eq ""} {
        return [list "[show $dir]/spec/model" [missing "model parameters" "the model bench has no run"]]
    }
    set rows {}
    foreach name $names {
        lappend rows [list "`$name`" {*}[lmap corner $corners {
            expr {![info exists columns($corner)] ? "not run" :
                  [dict exists $columns($corner) $name] ? [fmt [dict get $columns($corner) $name]] : "not given"}
        }]]
    }
    set text "The model takes the parameters below at each corner, in SI units ([run_of $dir signoff/rumdac.toml]).\n\n"
    append text [md_table [list Parameter {*}$corners] $rows]
    return [list [join $sources ", "] $text]
}

proc datasheet::block_runs {runs model} {
    set rows {}
    foreach {config dir} $runs {
        set run [run_of $dir $config]
        lappend rows [list $config [expr {$run eq "" ? "not run" : $run}]]
    }
    set files [glob -nocomplain [file join $model *]]
    lappend rows [list "make model" [expr {$files eq "" ? "not run" :
        "`make model` in [show $model], newest file of [clock format [tcl::mathfunc::max {*}[lmap path $files {file mtime $path}]] -format {%Y-%m-%d %H:%M UTC} -gmt 1]"}]]
    return [list "report.json and spec/values.csv of each folder" \
        "The generated parts of this datasheet were read from the results below.\n\n[md_table {Configuration Run} $rows]"]
}

# ----------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------

# Replace every generated block between its markers, keeping the rest
proc datasheet::fill {text blocks} {
    set out {}
    set inside ""
    set seen {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[regexp {^<!-- generated (\S+): .*-->$} $line -> name]} {
            if {$inside ne "" || ![dict exists $blocks $name] || $name in $seen} {
                table::fail "datasheet line $number opens '$name' out of place"
            }
            lassign [dict get $blocks $name] sources body
            lappend out "<!-- generated $name: by doc/datasheet.tcl from $sources -->" {*}[split [string trim $body "\n"] "\n"]
            set inside $name
            lappend seen $name
        } elseif {[regexp {^<!-- end generated (\S+) -->$} $line -> name]} {
            if {$name ne $inside} {
                table::fail "datasheet line $number closes $name, not '$inside'"
            }
            lappend out $line
            set inside ""
        } elseif {$inside eq ""} {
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

proc datasheet::main {argv} {
    variable root
    variable work
    variable commit
    variable not_run

    set options [dict create -signoff build/signoff/rumdac -core build/signoff/mdac_core \
        -model build/model -work build/datasheet -doc doc/datasheet.md -only all]
    if {[llength $argv] % 2 != 0} {
        table::fail "usage: tclsh doc/datasheet.tcl \[-signoff DIR\] \[-core DIR\] \[-model DIR\] \[-work DIR\] \[-doc FILE\] \[-only all|model\]"
    }
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            table::fail "unknown option $key"
        }
        dict set options $key $value
    }
    dict with options {}
    if {${-only} ni {all model}} {
        table::fail "-only takes all or model, not '${-only}'"
    }
    if {[catch {exec git -C $root rev-parse --short HEAD} commit] || [catch {exec git -C $root status --porcelain} changes]} {
        table::fail "git failed: $commit"
    }
    if {[string trim $changes] ne ""} {
        append commit " + uncommitted changes"
    }
    set work [file join $root ${-work}]
    file delete -force $work
    file mkdir $work
    set docdir [file dirname [file join $root ${-doc}]]
    set model [file join $root ${-model}]

    # The model's plots alone, for make model, leaving the text as it is
    if {${-only} eq "model"} {
        fig_residue $model [file join $docdir residue_transfer.png]
        fig_inl $model [file join $docdir inl.png]
        fig_model20 $model [file join $docdir model_spectrum_20msps.png]
        if {$not_run ne ""} {
            table::fail "model plots not made: [join $not_run {; }]"
        }
        puts "datasheet: model plots in [show $docdir] at commit $commit"
        return
    }

    set stage [file join $root ${-signoff}]
    set core [file join $root ${-core}]
    set timing [timing_params timing_10m.sp]
    if {![regexp {sfdr\.dat\s+(\d+)} [slurp [file join $root signoff rumdac.toml]] -> cycles]} {
        table::fail "the sfdr bench of signoff/rumdac.toml gives no cycle count"
    }

    set blocks [dict create]
    dict set blocks ports        [block_ports]
    dict set blocks timing       [block_timing]
    dict set blocks corners      [block_corners signoff/rumdac.limits.toml]
    dict set blocks spec         [block_spec signoff/rumdac.toml $stage]
    dict set blocks spec_core    [block_spec signoff/mdac_core.toml $core]
    dict set blocks power        [block_power $stage]
    dict set blocks weights      [block_weights $stage]
    dict set blocks parameters   [block_parameters $stage {tt ss ss_cold ff}]
    dict set blocks fig_residue  [fig_residue $model [file join $docdir residue_transfer.png]]
    dict set blocks fig_settling [fig_settling $stage $timing [file join $docdir residue_settling.png]]
    dict set blocks fig_loop     [fig_loop $stage [file join $docdir ota_loop_gain.png]]
    dict set blocks fig_inl      [fig_inl $model [file join $docdir inl.png]]
    dict set blocks fig_held     [fig_held $stage $timing $cycles [file join $docdir held_spectrum.png]]
    dict set blocks fig_model20  [fig_model20 $model [file join $docdir model_spectrum_20msps.png]]
    dict set blocks fig_core     [fig_core [file join $docdir mdac_core.png]]
    dict set blocks runs         [block_runs [list signoff/rumdac.toml $stage signoff/mdac_core.toml $core] $model]

    set path [file join $root ${-doc}]
    set text [fill [slurp $path] $blocks]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    puts "datasheet: wrote [show $path] at commit $commit"
    foreach item $not_run {
        puts "datasheet: not run: $item"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    table::main {
        datasheet::main $argv
    }
}
