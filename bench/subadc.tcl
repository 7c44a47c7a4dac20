# ----------------------------------------------------------------------
# subadc.tcl   Comparator trip points and aperture error by bisection
# ----------------------------------------------------------------------
# Run by signoff as a command bench, once a corner and mismatch sample.
# One run of the comparators beside the MDAC sampling network gives the
# MDAC's held values. The bisection then runs the comparators and ladder
# alone, biased by a copy of the OTA's reference diode, at under half the
# cost of a step with the core.
# One ngspice session holds the sample's mismatch, and every bisection step
# only alters the offset sources and runs the transient again from zero,
# so each step sees the same devices. The latches are read 20 ns after CK2
# rises, and each step stops there. The largest time step is 2 ns, so the
# flat parts of each conversion cost a few points.

set root [file normalize [file join [file dirname [info script]] ..]]
foreach part {table bisect decision} {
    source [file join $root measure $part.tcl]
}

# Seven halvings from +-64 mV leave 1 mV. A caller that needs less, such
# as the model's block run, gives the number of halvings.
set steps [expr {$argc > 0 ? [lindex $argv 0] : 7}]
set span  0.064
if {![string is integer -strict $steps] || $steps < 1 || $steps > 7} {
    puts stderr "subadc: '$steps' halvings, not 1 to 7"
    exit 1
}

# Clock period and first edge of timing_10m.sp and subadc_env.sp. The
# MDAC run warms up for one conversion. The comparators alone need none:
# without it, a run at ss moved no trip point by more than the 1 mV of
# the bisection.
set period 100e-9
set first  1e-9
set warm   0

# ----------------------------------------------------------------------
# ngspice session
# ----------------------------------------------------------------------

proc session_open {deck} {
    set channel [open "|stdbuf -oL ngspice -p $deck 2>@1" r+]
    fconfigure $channel -buffering line
    return $channel
}

# Send commands, return what ngspice printed up to the end marker
proc session_do {channel commands} {
    foreach command $commands {
        puts $channel $command
    }
    puts $channel "echo @@end"
    set lines {}
    while {1} {
        if {[gets $channel line] < 0} {
            table::fail "ngspice ended during: [lindex $commands 0]"
        }
        if {$line eq "@@end"} break
        if {[regexp {^\s*(Error|error:)} $line] || [string match "*Simulation interrupted*" $line]} {
            table::fail "ngspice: $line"
        }
        lappend lines $line
    }
    return $lines
}

proc session_values {lines tag count} {
    foreach line $lines {
        if {[string match "$tag *" $line]} {
            set values [lrange $line 1 end]
            if {[llength $values] != $count} {
                table::fail "'$line' does not hold $count values"
            }
            foreach value $values {
                if {![string is double -strict $value]} {
                    table::fail "'$line' holds '$value', not a number"
                }
            }
            return $values
        }
    }
    table::fail "ngspice printed no line $tag"
}

# The core must come from the sign-off netlist, extracted once drawn
proc netlist_defines {path cell} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" $text]
}

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

proc write_deck {path title warm parts} {
    global root
    set deck [list $title ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"]
    lappend deck ".include [file join $root bench timing_10m.sp]" ".param warm=$warm"
    foreach part $parts {
        lappend deck ".include $part"
    }
    lappend deck .end
    table::write_lines $path $deck
}

# ----------------------------------------------------------------------
# One step: six held and six ramped offsets, twelve decisions
# ----------------------------------------------------------------------

# Start of the ramp (ts2 - lead of subadc_env.sp)
proc ramp_start {warm} {
    global period first
    return [expr {$first + ($warm + 1) * $period + 45e-9 - 20e-9}]
}

proc offset_commands {offsets} {
    global warm
    set ramp_start [ramp_start $warm]
    set commands {}
    foreach held_offset [lrange $offsets 0 5] ramp_offset [lrange $offsets 6 11] index {0 1 2 3 4 5} {
        foreach side {p n} sign {1 -1} {
            set before [expr {$sign * $held_offset / 2.0}]
            set after [expr {$sign * $ramp_offset / 2.0}]
            lappend commands "alter @vofs${index}${side}\[pwl\] = \[ 0 $before $ramp_start $before [expr {$ramp_start + 0.1e-9}] $after \]"
        }
    }
    return $commands
}

proc run_step {offsets} {
    global session warm period first
    set held_read [expr {$first + $warm * $period + 68e-9}]
    set ramp_read [expr {$held_read + $period}]
    set commands [offset_commands $offsets]
    lappend commands "tran 0.1n [expr {$ramp_read + 1e-9}] 0 2n"
    lappend commands "unlet d0 d1 d2 d3 d4 d5 r0 r1 r2 r3 r4 r5 vdd_v"
    lappend commands "meas tran vdd_v find v(vdd) at=1n"
    foreach index {0 1 2 3 4 5} {
        lappend commands "meas tran d$index find v(o$index) at=$held_read"
        lappend commands "meas tran r$index find v(o$index) at=$ramp_read"
    }
    lappend commands "echo @@bits \$&vdd_v \$&d0 \$&d1 \$&d2 \$&d3 \$&d4 \$&d5 \$&r0 \$&r1 \$&r2 \$&r3 \$&r4 \$&r5"

    set levels [session_values [session_do $session $commands] @@bits 13]
    set half [expr {[lindex $levels 0] / 2.0}]
    set bits {}
    foreach level [lrange $levels 1 end] {
        lappend bits [expr {$level > $half ? 1 : 0}]
    }
    return $bits
}

# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

table::main {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            table::fail "$name is not set: run this bench through signoff"
        }
    }
    cd $::env(SIGNOFF_DIR)

    set channel [open .spiceinit w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $channel

    if {![netlist_defines $::env(SIGNOFF_NETLIST) mdac_core]} {
        table::fail "the sign-off netlist holds no mdac_core: list it in the bench's cell"
    }
    set bench [file join $root bench]

    # MDAC run at zero offsets
    write_deck subadc_mdac_run.sp "subadc: MDAC held values and comparator bias" 1 \
        [list [file join $bench subadc_env.sp] [file join $bench subadc_supplies.sp] [file join $bench subadc_mdac.sp]]
    set session [session_open subadc_mdac_run.sp]
    set commands [list "save v(vdd) v(bp0) v(bp1) v(bp2) v(bp3) v(bp4) v(bp5) v(bp6) v(bp7) v(bn0) v(bn1) v(bn2) v(bn3) v(bn4) v(bn5) v(bn6) v(bn7) v(xmdac.sump) v(xmdac.sumn)"]
    lappend commands "tran 0.1n 270n 0 2n"
    lappend commands "let plates_p = (v(bp0)+v(bp1)+v(bp2)+v(bp3)+v(bp4)+v(bp5)+v(bp6)+v(bp7))/8"
    lappend commands "let plates_n = (v(bn0)+v(bn1)+v(bn2)+v(bn3)+v(bn4)+v(bn5)+v(bn6)+v(bn7))/8"
    lappend commands "let across = plates_p - v(xmdac.sump) - plates_n + v(xmdac.sumn)"
    lappend commands "unlet hdc hramp"
    lappend commands "meas tran hdc find across at=151n"
    lappend commands "meas tran hramp find across at=251n"
    lappend commands "echo @@held \$&hdc \$&hramp"
    lassign [session_values [session_do $session $commands] @@held 2] held_dc held_ramp
    catch {puts $session quit; close $session}

    # Bisection on the comparators alone
    write_deck subadc_run.sp "subadc: comparator trip points by bisection" $warm \
        [list [file join $bench subadc_env.sp] [file join $bench subadc_supplies.sp] [file join $bench subadc_bias.sp]]
    set session [session_open subadc_run.sp]
    session_do $session {"save v(vdd) v(o0) v(o1) v(o2) v(o3) v(o4) v(o5)"}
    set intervals [lrepeat 12 [list -$span $span]]
    set points [bisect::trip_points run_step $intervals $steps]
    catch {puts $session quit; close $session}

    set xd [lrange $points 0 5]
    set xr [lrange $points 6 11]
    set result [decision::errors $xd $xr $held_dc $held_ramp]

    foreach offset $xd ramped $xr aperture [dict get $result apertures] index {0 1 2 3 4 5} {
        table::figure offset${index}_mv [expr {1e3 * $offset}]
        table::figure aperture${index}_mv [expr {1e3 * $aperture}]
    }
    table::figure offset_max_mv [expr {1e3 * [dict get $result offset]}]
    table::figure aperture_max_mv [expr {1e3 * [dict get $result aperture]}]
    table::figure decision_error_mv [expr {1e3 * [dict get $result decision]}]
}
