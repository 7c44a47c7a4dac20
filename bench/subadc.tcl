# ----------------------------------------------------------------------
# subadc.tcl   Comparator trip points and aperture error by bisection
# ----------------------------------------------------------------------
# Run by signoff as a command bench, once a corner and mismatch sample. One
# ngspice session holds the sample's mismatch, and every bisection step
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

# Start of the ramp in conversion 2 (ts2 - lead of subadc_env.sp)
set ramp_start 226e-9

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
# One step: six held and six ramped offsets, twelve decisions
# ----------------------------------------------------------------------

proc run_step {offsets} {
    global session held ramp_start
    set commands {}
    foreach held_offset [lrange $offsets 0 5] ramp_offset [lrange $offsets 6 11] index {0 1 2 3 4 5} {
        foreach side {p n} sign {1 -1} {
            set before [expr {$sign * $held_offset / 2.0}]
            set after [expr {$sign * $ramp_offset / 2.0}]
            lappend commands "alter @vofs${index}${side}\[pwl\] = \[ 0 $before $ramp_start $before [expr {$ramp_start + 0.1e-9}] $after \]"
        }
    }
    lappend commands "tran 0.1n 270n 0 2n"
    lappend commands "unlet d0 d1 d2 d3 d4 d5 r0 r1 r2 r3 r4 r5 vdd_v hdc hramp"
    lappend commands "meas tran vdd_v find v(vdd) at=1n"
    foreach index {0 1 2 3 4 5} {
        lappend commands "meas tran d$index find v(o$index) at=169n"
        lappend commands "meas tran r$index find v(o$index) at=269n"
    }
    lappend commands "let plates_p = (v(bp0)+v(bp1)+v(bp2)+v(bp3)+v(bp4)+v(bp5)+v(bp6)+v(bp7))/8"
    lappend commands "let plates_n = (v(bn0)+v(bn1)+v(bn2)+v(bn3)+v(bn4)+v(bn5)+v(bn6)+v(bn7))/8"
    lappend commands "let across = plates_p - v(xmdac.sump) - plates_n + v(xmdac.sumn)"
    lappend commands "meas tran hdc find across at=151n"
    lappend commands "meas tran hramp find across at=251n"
    lappend commands "echo @@bits \$&vdd_v \$&d0 \$&d1 \$&d2 \$&d3 \$&d4 \$&d5 \$&r0 \$&r1 \$&r2 \$&r3 \$&r4 \$&r5"
    lappend commands "echo @@held \$&hdc \$&hramp"

    set lines [session_do $session $commands]
    set levels [session_values $lines @@bits 13]
    set held [session_values $lines @@held 2]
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
    set channel [open subadc_run.sp w]
    puts $channel "subadc: comparator trip points by bisection"
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    puts $channel ".include $::env(SIGNOFF_NETLIST)"
    puts $channel ".include [file join $root bench timing_10m.sp]"
    puts $channel ".include [file join $root bench subadc_env.sp]"
    puts $channel ".end"
    close $channel

    set session [session_open subadc_run.sp]
    session_do $session {"save v(vdd) v(o0) v(o1) v(o2) v(o3) v(o4) v(o5) v(bp0) v(bp1) v(bp2) v(bp3) v(bp4) v(bp5) v(bp6) v(bp7) v(bn0) v(bn1) v(bn2) v(bn3) v(bn4) v(bn5) v(bn6) v(bn7) v(xmdac.sump) v(xmdac.sumn)"}

    set intervals [lrepeat 12 [list -$span $span]]
    set points [bisect::trip_points run_step $intervals $steps]
    catch {puts $session quit; close $session}

    set xd [lrange $points 0 5]
    set xr [lrange $points 6 11]
    lassign $held held_dc held_ramp
    set result [decision::errors $xd $xr $held_dc $held_ramp]

    foreach offset $xd ramped $xr aperture [dict get $result apertures] index {0 1 2 3 4 5} {
        table::figure offset${index}_mv [expr {1e3 * $offset}]
        table::figure aperture${index}_mv [expr {1e3 * $aperture}]
    }
    table::figure offset_max_mv [expr {1e3 * [dict get $result offset]}]
    table::figure aperture_max_mv [expr {1e3 * [dict get $result aperture]}]
    table::figure decision_error_mv [expr {1e3 * [dict get $result decision]}]
}
