# ----------------------------------------------------------------------
# table.tcl   Reading the data tables that benches write
# ----------------------------------------------------------------------
# A table is a header line of column names, then one row of numbers a line.

namespace eval table {}

proc table::fail {message} {
    return -code error -errorcode {MEASURE} $message
}

# Rows as dicts, with every listed column present and numeric
proc table::read {path columns} {
    if {![file readable $path]} {
        fail "no table at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] "\n"]
    close $channel

    if {[llength $lines] < 2} {
        fail "$path has no rows"
    }
    set header [lindex $lines 0]
    foreach column $columns {
        if {[lsearch -exact $header $column] < 0} {
            fail "$path has no column $column"
        }
    }

    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $header]} {
            fail "$path line $number has [llength $line] fields, not [llength $header]"
        }
        set row [dict create]
        foreach name $header value $line {
            if {![string is double -strict $value]} {
                fail "$path line $number: $name is '$value', not a number"
            }
            dict set row $name $value
        }
        lappend rows $row
    }
    return $rows
}

# Lines written to a file, one a line
proc table::write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

# Figure line in the form the sign-off tool reads
proc table::figure {name value {format %.6g}} {
    puts "$name = [format $format $value]"
}

# Script entry: run body, and turn a measurement error into exit 1
proc table::main {body} {
    if {[catch {uplevel 1 $body} message options]} {
        if {[dict get $options -errorcode] eq "MEASURE"} {
            puts stderr "measure: $message"
        } else {
            puts stderr [dict get $options -errorinfo]
        }
        exit 1
    }
}
