# ----------------------------------------------------------------------
# run.tcl   Controller through OpenROAD, then routed checks
# ----------------------------------------------------------------------
# Run from the project's root, by signoff as a command bench or by hand.
# The flow runs in $SIGNOFF_DIR, or in build/flow without it.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root measure table.tcl]

namespace eval flow {}

# Violations left by the detailed router, one "violation type:" line each
proc flow::route_violations {path} {
    if {![file readable $path]} {
        table::fail "no routing report at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [llength [regexp -all -inline -line {^\s*violation type:} $text]]
}

# Worst setup and hold slack over the corner lines that the OpenROAD
# session prints, "corner NAME setup X hold Y", one for each name given
proc flow::worst_slack {lines corners} {
    set setup {}
    set hold {}
    set seen {}
    foreach line $lines {
        if {![string match "corner *" $line]} {
            continue
        }
        if {[llength $line] != 6 || [lindex $line 2] ne "setup" || [lindex $line 4] ne "hold"} {
            table::fail "unreadable corner line '$line'"
        }
        lassign $line - name - setup_value - hold_value
        foreach value [list $setup_value $hold_value] {
            # An unconstrained corner gives 1e30
            if {![regexp {^-?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} $value] || abs($value) > 1e6} {
                table::fail "corner $name has no slack, '$value'"
            }
        }
        if {$name in $seen} {
            table::fail "corner $name is reported twice"
        }
        lappend seen $name
        if {$setup eq "" || $setup_value < $setup} {
            set setup $setup_value
        }
        if {$hold eq "" || $hold_value < $hold} {
            set hold $hold_value
        }
    }
    foreach name $corners {
        if {$name ni $seen} {
            table::fail "no slack for corner $name"
        }
    }
    if {[llength $seen] != [llength $corners]} {
        table::fail "corners [join $seen {, }] reported, [join $corners {, }] expected"
    }
    return [list $setup $hold]
}

# The antenna line that the OpenROAD session prints, "antenna N"
proc flow::antenna_violations {lines} {
    set found [lsearch -all -inline -regexp $lines {^antenna\M}]
    if {[llength $found] != 1 || ![regexp {^antenna (\d+)$} [lindex $found 0] -> count]} {
        table::fail "no single antenna count in the OpenROAD output"
    }
    return $count
}

# ----------------------------------------------------------------------
# Routed checks in OpenROAD
# ----------------------------------------------------------------------

set session {
    read_db $results/6_final.odb
    define_corners slow fast
    read_liberty -corner slow $slow_lib
    read_liberty -corner fast $fast_lib
    read_sdc $sdc
    read_spef $results/6_final.spef
    set_propagated_clock [get_clocks ck1]

    if {![design_is_routed]} {
        error "the design has unrouted nets"
    }
    if {![check_setup -verbose]} {
        error "the constraints leave ports or endpoints unchecked"
    }

    puts "antenna [check_antennas]"
    foreach corner {slow fast} {
        puts "corner $corner setup [worst_slack -corner $corner -max] hold [worst_slack -corner $corner -min]"
        report_checks -corner $corner -path_delay min_max -group_path_count 3 > timing_$corner.rpt
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    table::main {
        foreach name {FLOW_HOME PDK_ROOT} {
            if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} {
                table::fail "$name is not set to a folder"
            }
        }
        if {[info exists ::env(SIGNOFF_DIR)]} {
            set build [file normalize $::env(SIGNOFF_DIR)]
        } else {
            set build [file join $root build flow]
        }
        file mkdir $build
        cd $build

        # A stale result would let make skip a step
        foreach folder {logs objects reports results} {
            file delete -force [file join $build $folder]
        }

        set make [list make -C $::env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
            WORK_HOME=$build NUM_CORES=2]
        if {[catch {exec {*}$make finish >& flow.log} message]} {
            table::fail "the flow failed: [lindex [split $message \n] end] (see $build/flow.log)"
        }

        # Folders and Liberty as the flow saw them
        set settings [dict create]
        if {[catch {exec {*}$make print-RESULTS_DIR print-REPORTS_DIR print-SLOW_LIB_FILES \
                print-FAST_LIB_FILES 2>@1} printed]} {
            table::fail "make could not print the flow's settings: $printed"
        }
        foreach line [split $printed "\n"] {
            if {[regexp {^([A-Z_]+): (.+)$} $line -> key value]} {
                dict set settings $key [string trim $value]
            }
        }
        foreach key {RESULTS_DIR REPORTS_DIR SLOW_LIB_FILES FAST_LIB_FILES} {
            if {![dict exists $settings $key]} {
                table::fail "make printed no $key"
            }
        }

        set script [string map [list \
            {$results}  [dict get $settings RESULTS_DIR] \
            {$slow_lib} [dict get $settings SLOW_LIB_FILES] \
            {$fast_lib} [dict get $settings FAST_LIB_FILES] \
            {$sdc}      [file join $root flow controller.sdc]] $session]
        set channel [open routed_checks.tcl w]
        puts $channel $script
        close $channel
        if {[catch {exec openroad -no_init -exit routed_checks.tcl 2>@1} output]} {
            table::fail "OpenROAD failed on the routed design: [lindex [split $output \n] end]"
        }
        set channel [open routed_checks.log w]
        puts $channel $output
        close $channel
        set lines [split $output "\n"]

        set drc [flow::route_violations [file join [dict get $settings REPORTS_DIR] 5_route_drc.rpt]]
        set violations [expr {$drc + [flow::antenna_violations $lines]}]
        lassign [flow::worst_slack $lines {slow fast}] setup hold

        table::figure route_violations $violations %d
        table::figure setup_slack_ns $setup %.3f
        table::figure hold_slack_ns $hold %.3f
    }
}
