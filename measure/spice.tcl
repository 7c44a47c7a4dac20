# ----------------------------------------------------------------------
# spice.tcl   ngspice runs for the command benches
# ----------------------------------------------------------------------

source [file join [file dirname [info script]] table.tcl]

namespace eval spice {}

# One thread a run, as every bench here
proc spice::init {folder} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck"
    close $channel
}

# Batch run in the deck's folder. ngspice can end with status 0 after an
# error, so the log is searched too. A measure named in may_fail may fail
# where the deck expects it to (a search with no crossing).
proc spice::run {deck {may_fail {}}} {
    set folder [file dirname [file normalize $deck]]
    set log [file rootname $deck].log
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b [file tail $deck] > [file tail $log] 2>@1} message]
    cd $here
    if {$status} {
        table::fail "ngspice failed on $deck: $message (see $log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        if {([regexp {^\s*Error: measure\s+(\S+)\s} $line -> name]
             || [regexp {^\s*meas\s+\w+\s+(\S+)\s.*failed!} $line -> name]) && $name in $may_fail} {
            continue
        }
        if {[regexp {^\s*(Error|error:)|failed!|Simulation interrupted|Timestep too small} $line]} {
            table::fail "ngspice: [string trim $line] (see $log)"
        }
    }
    return $text
}

# Value printed as "name = number" by echo or print
proc spice::value {text name} {
    set found ""
    foreach line [split $text "\n"] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
            set found $value
        }
    }
    if {$found eq ""} {
        table::fail "ngspice printed no $name"
    }
    if {![string is double -strict $found]} {
        table::fail "ngspice printed $name = '$found', not a number"
    }
    return $found
}

# Columns of a wrdata file, every value numeric
proc spice::columns {path count} {
    if {![file readable $path]} {
        table::fail "no data file $path"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel
    set columns [lrepeat $count {}]
    foreach line [split $text "\n"] {
        if {[llength $line] != $count} {
            table::fail "$path: '$line' does not hold $count values"
        }
        for {set i 0} {$i < $count} {incr i} {
            set value [lindex $line $i]
            if {![string is double -strict $value]} {
                table::fail "$path: '$value' is not a number"
            }
            lset columns $i [concat [lindex $columns $i] [list $value]]
        }
    }
    if {[llength [lindex $columns 0]] == 0} {
        table::fail "$path holds no rows"
    }
    return $columns
}
