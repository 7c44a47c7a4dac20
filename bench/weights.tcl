# ----------------------------------------------------------------------
# weights.tcl   Test-mode weights against the simulated capacitors
# ----------------------------------------------------------------------
# Run by signoff as a command bench. Each unit's MIM instance is found by
# its nets in the netlist that this run simulates, and its drawn value is
# read from the loaded deck, because the kit draws MIM mismatch inside the
# instance and w and l in the text give only the nominal value.

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {table weights mim} {
    source [file join $root measure $part.tcl]
}

table::main {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            table::fail "$name is not set: run this bench through signoff"
        }
    }
    set channel [open $::env(SIGNOFF_NETLIST) r]
    set netlist [read $channel]
    close $channel
    set units [mim::units $netlist]
    cd $::env(SIGNOFF_DIR)

    # Deck
    set deck [list "weights: test-mode weight of every MDAC unit"]
    lappend deck ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"
    lappend deck ".include [file join $root bench weights_env.sp]"
    lappend deck .control "save holdp holdn phase vdd"
    lappend deck "tran 0.5n 2.302u" "meas tran vdd_v find v(vdd) at=1n" "let half = vdd_v / 2"
    lappend deck "let cfp = [mim::expression $units fp]" "let cfn = [mim::expression $units fn]"
    lappend deck {echo "unit phase_a phase_b vres_a vres_b csp csn cfp cfn" > weights.dat}

    # Unit s in conversions 7+2s (phase a) and 8+2s (phase b)
    for {set unit 0} {$unit < 8} {incr unit} {
        set start [expr {1 + (7 + 2 * $unit) * 100}]
        set phase_a [expr {$start + 50}]
        set held_a [expr {$start + 99}]
        set phase_b [expr {$phase_a + 100}]
        set held_b [expr {$held_a + 100}]
        lappend deck "unlet pa pb hpa hna hpb hnb"
        lappend deck "meas tran pa find v(phase) at=${phase_a}n"
        lappend deck "meas tran hpa find v(holdp) at=${held_a}n" "meas tran hna find v(holdn) at=${held_a}n"
        lappend deck "meas tran pb find v(phase) at=${phase_b}n"
        lappend deck "meas tran hpb find v(holdp) at=${held_b}n" "meas tran hnb find v(holdn) at=${held_b}n"
        lappend deck "let phase_a = pa gt half" "let phase_b = pb gt half"
        lappend deck "let vres_a = hpa - hna" "let vres_b = hpb - hnb"
        lappend deck "let csp = [mim::expression $units p$unit]" "let csn = [mim::expression $units n$unit]"
        lappend deck "echo \"$unit \$&phase_a \$&phase_b \$&vres_a \$&vres_b \$&csp \$&csn \$&cfp \$&cfn\" >> weights.dat"
    }
    lappend deck .endc .end

    set channel [open weights_run.sp w]
    puts $channel [join $deck "\n"]
    close $channel
    file delete weights.dat

    # A failed measure keeps no value here, because each is unlet first
    if {[catch {exec ngspice -b weights_run.sp > weights_run.log 2>@1} message]} {
        table::fail "ngspice failed: $message (see weights_run.log)"
    }
    set channel [open weights_run.log r]
    set log [read $channel]
    close $channel
    foreach line [split $log "\n"] {
        if {[regexp {^\s*(Error|error:)|failed!|Simulation interrupted|Timestep too small} $line]} {
            table::fail "ngspice: [string trim $line] (see weights_run.log)"
        }
    }

    set rows [table::read weights.dat {unit phase_a phase_b vres_a vres_b csp csn cfp cfn}]
    if {[llength $rows] != 8} {
        table::fail "weights.dat holds [llength $rows] units, not 8"
    }
    weights::report $rows
}
