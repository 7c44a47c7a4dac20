# ----------------------------------------------------------------------
# logic.tcl   Controller logic bench and reset test in Icarus
# ----------------------------------------------------------------------
# Run by signoff as a command bench from the project's root.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root measure table.tcl]

namespace eval logic {}

# Count from the one result line of a testbench log, of the form
# "result NAME N checks M ...", which the testbench prints just before
# $finish. A log without it ran into an error or never finished.
proc logic::count {path name} {
    if {![file readable $path]} {
        table::fail "no log at $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    set results [lsearch -all -inline -regexp $lines {^result\M}]
    if {[llength $results] != 1} {
        table::fail "$path holds [llength $results] result lines, not 1"
    }
    set line [lindex $results 0]
    if {![regexp "^result $name (\\d+) checks (\\d+)( conversions \\d+)?\$" $line -> count checks]} {
        table::fail "$path: unreadable result line '$line'"
    }
    if {$checks == 0} {
        table::fail "$path: the testbench made no check"
    }
    return $count
}

# Compile and run one testbench in the current folder
proc logic::simulate {name sources} {
    if {[catch {exec iverilog -g2012 -o $name.vvp {*}$sources >& $name.compile.log} message]} {
        table::fail "iverilog failed on $name: $message (see $name.compile.log)"
    }
    if {[catch {exec vvp -n $name.vvp > $name.log 2>@1} message]} {
        table::fail "vvp failed on $name: $message (see $name.log)"
    }

    # Failed checks go to the command's log, apart from the figures
    set channel [open $name.log r]
    foreach line [split [read $channel] "\n"] {
        if {[string match "FAIL *" $line]} {
            puts stderr "$name: $line"
        }
    }
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    table::main {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            table::fail "SIGNOFF_DIR is not set: run this bench through signoff"
        }
        set controller [file join $root rtl controller.sv]
        set model      [file join $root model stage_model.sv]
        cd $::env(SIGNOFF_DIR)

        logic::simulate logic_tb [list $model $controller [file join $root bench logic_tb.sv]]
        logic::simulate logic_reset_tb [list $controller [file join $root bench logic_reset_tb.sv]]

        table::figure failures [logic::count logic_tb.log failures] %d
        table::figure unknown_outputs [logic::count logic_reset_tb.log unknown_outputs] %d
    }
}
