# ----------------------------------------------------------------------
# model.tcl   Compiling and running the stage model in Icarus
# ----------------------------------------------------------------------

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $model::root measure table.tcl]

# Icarus 13 prints this for the controller's test window on every build.
# The block is then sensitive to the whole vector, which is harmless for
# combinational logic, so this one message is let through.
set model::known_message {^\S*controller\.sv:\d+: sorry: constant selects in always_\* processes are not fully supported \(the process will be sensitive to all bits in 'test_window\[15:0\]'\)\.$}

proc model::compile {dir} {
    variable root
    variable known_message
    set sources {}
    foreach part {model/stage_model.sv model/backend.sv model/model_tb.sv rtl/controller.sv} {
        set path [file join $root $part]
        if {![file readable $path]} {
            table::fail "no model source $path"
        }
        lappend sources $path
    }
    if {[auto_execok iverilog] eq ""} {
        table::fail "iverilog is not on PATH"
    }
    file mkdir $dir
    set binary [file join [file normalize $dir] model.vvp]
    file delete $binary

    # The controller has no timescale of its own and takes the model's,
    # which -Wall would report
    set failed [catch {exec iverilog -g2012 -Wall -Wno-timescale -s model_tb -o $binary {*}$sources 2>@1} output]
    set messages {}
    foreach line [split $output "\n"] {
        if {$line ne "" && ![regexp $known_message $line]} {
            lappend messages $line
        }
    }
    if {$failed || [llength $messages] > 0 || ![file exists $binary]} {
        table::fail "iverilog: [join $messages "\n"]"
    }
    return $binary
}

proc model::write_parameters {path parameters} {
    if {[dict size $parameters] == 0} {
        table::fail "no parameters for $path"
    }
    set lines {}
    dict for {name value} $parameters {
        if {![regexp {^[a-z_][a-z0-9_]*$} $name]} {
            table::fail "'$name' is not a parameter name"
        }
        if {![string is double -strict $value]} {
            table::fail "parameter $name is '$value', not a number"
        }
        lappend lines [format "%-16s %.12g" $name $value]
    }
    file mkdir [file dirname $path]
    table::write_lines $path $lines
}

# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

proc model::number {name value} {
    if {![string is double -strict $value]} {
        table::fail "$name is '$value', not a number"
    }
    return [format %.12g $value]
}

proc model::count {name value} {
    if {![string is integer -strict $value] || $value < 1} {
        table::fail "$name is '$value', not a positive whole number"
    }
    return $value
}

# Run the compiled driver in dir and return its output lines, each split
# into fields and checked against the expected line and field counts
proc model::run {dir arguments out lines fields} {
    set dir [file normalize $dir]
    if {![file exists [file join $dir model.vvp]]} {
        table::fail "no model.vvp in $dir: run model::compile first"
    }
    if {[auto_execok vvp] eq ""} {
        table::fail "vvp is not on PATH"
    }
    set out [file join $dir $out]
    file delete $out

    # The driver prints nothing when it succeeds
    set here [pwd]
    cd $dir
    set failed [catch {exec vvp -n model.vvp {*}$arguments +out=$out 2>@1} output]
    cd $here
    if {$failed || [string trim $output] ne ""} {
        table::fail "vvp: [string trim $output]"
    }
    if {![file readable $out]} {
        table::fail "the model wrote no $out"
    }

    set channel [open $out r]
    set text [string trim [read $channel]]
    close $channel
    set rows {}
    if {$text ne ""} {
        set rows [split $text "\n"]
    }
    if {[llength $rows] != $lines} {
        table::fail "$out has [llength $rows] lines, not $lines"
    }
    set number 0
    foreach row $rows {
        incr number
        if {[llength $row] != $fields} {
            table::fail "$out line $number has [llength $row] fields, not $fields"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                table::fail "$out line $number holds '$value', not a number"
            }
        }
    }
    return $rows
}

proc model::common {dir parameter_file vref weights} {
    if {![file exists [file join $dir model.vvp]]} {
        table::fail "no model.vvp in $dir: run model::compile first"
    }
    if {![file readable $parameter_file]} {
        table::fail "no parameter file $parameter_file"
    }
    set arguments [list +params=[file normalize $parameter_file] +vref=[number vref $vref]]
    if {[llength $weights] > 0} {
        if {[llength $weights] != 8} {
            table::fail "[llength $weights] weights given, not 8"
        }
        set path [file join [file normalize $dir] weights.dat]
        table::write_lines $path [lmap weight $weights {number weight $weight}]
        lappend arguments +weights=$path
    }
    return $arguments
}

proc model::residues {dir parameter_file vref vins {rate 10}} {
    if {[llength $vins] == 0} {
        table::fail "no inputs for the residue run"
    }
    if {$rate ni {10 20}} {
        table::fail "rate $rate MS/s is neither 10 nor 20"
    }
    set arguments [common $dir $parameter_file $vref {}]
    set inputs [file join [file normalize $dir] residue_inputs.dat]
    table::write_lines $inputs [lmap vin $vins {number vin $vin}]
    lappend arguments +mode=residue +rate=$rate +inputs=$inputs

    set result {}
    foreach row [run $dir $arguments residue.dat [llength $vins] 3] vin $vins {
        lassign $row applied code vres
        if {abs($applied - $vin) > 1e-6 * max(1.0, abs($vin))} {
            table::fail "the model converted $applied V where $vin V was asked"
        }
        lappend result [dict create vin $vin code [expr {int($code)}] vres $vres]
    }
    return $result
}

proc model::ramp {dir parameter_file vref weights points} {
    set arguments [common $dir $parameter_file $vref $weights]
    lappend arguments +mode=ramp +points=[count points $points]

    set result [dict create vin {} measured {} nominal {}]
    foreach row [run $dir $arguments ramp.dat $points 3] {
        lassign $row vin measured nominal
        dict lappend result vin $vin
        dict lappend result measured [expr {int($measured)}]
        dict lappend result nominal [expr {int($nominal)}]
    }
    return $result
}

proc model::sine {dir parameter_file vref rate samples cycles amplitude {weights {}}} {
    if {$rate ni {10 20}} {
        table::fail "rate $rate MS/s is neither 10 nor 20"
    }
    set arguments [common $dir $parameter_file $vref $weights]
    lappend arguments +mode=sine +rate=$rate +samples=[count samples $samples] \
        +cycles=[count cycles $cycles] +amplitude=[number amplitude $amplitude]

    set codes {}
    set index 0
    foreach row [run $dir $arguments sine.dat $samples 3] {
        if {[lindex $row 0] != $index} {
            table::fail "sample $index of the sine record is numbered [lindex $row 0]"
        }
        lappend codes [expr {int([lindex $row 2])}]
        incr index
    }
    return $codes
}

# Test-mode weights, W = Vres(a) - Vres(b) for each unit at input vin.
# Each unit must be read in phase a, then in phase b.
proc model::test_weights {dir parameter_file vref vin} {
    set arguments [common $dir $parameter_file $vref {}]
    lappend arguments +mode=test +vin=[number vin $vin]

    set weights {}
    set expected 0
    foreach row [run $dir $arguments test.dat 8 5] {
        lassign $row unit phase_a vres_a phase_b vres_b
        if {$unit != $expected} {
            table::fail "test mode read unit $unit where unit $expected was due"
        }
        if {$phase_a != 0 || $phase_b != 1} {
            table::fail "test mode read unit $unit in phases $phase_a and $phase_b, not a then b"
        }
        lappend weights [expr {$vres_a - $vres_b}]
        incr expected
    }
    return $weights
}
