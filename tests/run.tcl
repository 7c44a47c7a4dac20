# ----------------------------------------------------------------------
# run.tcl   Measurement code tests
# ----------------------------------------------------------------------
# Usage: tclsh tests/run.tcl
# A case listed in tests/misses.txt that fails is printed as a listed miss
# and does not fail the run. Every other failure does.

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

foreach part {table residue sfdr weights bisect mim inl sndr} {
    source [file join $root measure $part.tcl]
}
source [file join $root model model.tcl]

set passed 0
set failed {}
set misses {}

set listed {}
set misses_file [file join $root tests misses.txt]
if {[file exists $misses_file]} {
    set channel [open $misses_file r]
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend listed [lindex $line 0]
        }
    }
    close $channel
}

proc record {name ok detail} {
    global passed failed misses listed
    if {$ok} {
        incr passed
    } elseif {$name in $listed} {
        lappend misses $name
        puts "MISS $name ($detail)"
    } else {
        lappend failed $name
        puts "FAIL $name ($detail)"
    }
}

# A case passes when its body returns true
proc case {name body} {
    if {[catch {uplevel 1 $body} result]} {
        record $name 0 "error: $result"
    } else {
        record $name [expr {$result eq "1" || $result eq "true"}] "returned $result"
    }
}

# A case passes when its body raises a measurement error
proc refuses {name body} {
    set code [catch {uplevel 1 $body} result options]
    set ok [expr {$code == 1 && [dict get $options -errorcode] eq "MEASURE"}]
    record $name $ok "code $code: $result"
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc write_table {name header rows} {
    set path [file join $::root build tests $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $header
    foreach row $rows {
        puts $channel $row
    }
    close $channel
    return $path
}

foreach file [lsort [glob -directory [file join $root tests] test_*.tcl]] {
    source $file
}

foreach name $listed {
    if {$name ni $misses} {
        lappend failed "$name (listed miss that now passes or no longer exists)"
        puts "FAIL $name is listed in tests/misses.txt but did not fail"
    }
}
if {[llength $misses] > 0} {
    puts "listed misses: [llength $misses] ([join $misses {, }])"
}
puts "$passed passed, [llength $failed] failed"
exit [expr {[llength $failed] > 0}]
