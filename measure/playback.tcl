# ----------------------------------------------------------------------
# playback.tcl   Recorded node voltage as a PWL source
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] table.tcl]

namespace eval playback {}

# Indices of the points kept, so that straight lines through them pass
# within tolerance of every point dropped
proc playback::thin {times values tolerance} {
    set count [llength $times]
    set kept [list 0]
    set anchor 0
    while {$anchor < $count - 1} {
        set end [expr {$anchor + 1}]
        set t0 [lindex $times $anchor]
        set v0 [lindex $values $anchor]
        while {$end + 1 < $count} {
            set next [expr {$end + 1}]
            set rate [expr {([lindex $values $next] - $v0) / ([lindex $times $next] - $t0)}]
            set fits 1
            for {set index [expr {$anchor + 1}]} {$index < $next} {incr index} {
                set line [expr {$v0 + $rate * ([lindex $times $index] - $t0)}]
                if {abs($line - [lindex $values $index]) > $tolerance} {
                    set fits 0
                    break
                }
            }
            if {!$fits} break
            set end $next
        }
        lappend kept $end
        set anchor $end
    }
    return $kept
}

# Lines of a PWL source on node, from a wrdata table of time and one
# voltage. The source starts at time skip of the table, which is
# interpolated if no point lies there.
proc playback::source {table node tolerance skip} {
    if {![file readable $table]} {
        table::fail "no recorded table at $table"
    }
    set channel [open $table r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel

    set times {}
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != 2} {
            table::fail "$table line $number does not hold a time and a voltage"
        }
        lassign $line time value
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            table::fail "$table line $number holds '$line', not two numbers"
        }
        if {[info exists last] && $time <= $last} {
            table::fail "$table line $number goes back in time"
        }
        set last $time
        set time [expr {$time - $skip}]
        if {$time < 0.0} {
            set before [list $time $value]
            continue
        }

        # First point at the skip
        if {[llength $times] == 0 && $time > 0.0} {
            if {![info exists before]} {
                table::fail "$table starts after [expr {$skip * 1e9}] ns"
            }
            lassign $before t0 v0
            lappend times 0.0
            lappend values [expr {$v0 + ($value - $v0) * (0.0 - $t0) / ($time - $t0)}]
        }
        lappend times $time
        lappend values $value
    }
    if {[llength $times] < 2} {
        table::fail "$table holds no points from [expr {$skip * 1e9}] ns on"
    }

    set pairs {}
    foreach index [thin $times $values $tolerance] {
        lappend pairs [lindex $times $index] [lindex $values $index]
    }
    set deck [list "vplay_$node $node 0 pwl("]
    for {set index 0} {$index < [llength $pairs]} {incr index 8} {
        lappend deck "+ [lrange $pairs $index [expr {$index + 7}]]"
    }
    lappend deck "+ )"
    return $deck
}
