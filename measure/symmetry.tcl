# ----------------------------------------------------------------------
# symmetry.tcl   Summing-node coupling of an extracted core, both sides
# ----------------------------------------------------------------------
# Usage: tclsh measure/symmetry.tcl NETLIST
# Lists each net's wiring capacitance to sump beside its mirror net's to
# sumn, worst difference first, and prints each side's total and the worst
# difference as figures. The mirror swaps p and n in a net's name (bp3 and
# bn3, cfop and cfon, xota_foldp and xota_foldn).

source [file join [file dirname [info script]] mim.tcl]

namespace eval symmetry {}

proc symmetry::lookup {table node net} {
    if {[dict exists $table $node $net]} {
        return [dict get $table $node $net]
    }
    return 0.0
}

proc symmetry::mirror {net} {
    foreach {from to} {sump sumn sumn sump vresp vresn vresn vresp cfop cfon cfon cfop
                       foldp foldn foldn foldp sinkp sinkn sinkn sinkp} {
        if {[string match *$from $net]} {
            return [string range $net 0 end-[string length $from]]$to
        }
    }
    if {[regexp {^(.*)b([pn])([0-7])$} $net -> head side index]} {
        return ${head}b[expr {$side eq "p" ? "n" : "p"}]$index
    }
    return $net
}

# Coupling of every net to each summing node, in farads
proc symmetry::couplings {text} {
    set table [dict create]
    foreach line [mim::subcircuit $text mdac_core] {
        set words [regexp -all -inline {\S+} $line]
        if {[string index [lindex $words 0] 0] ne "c" || [llength $words] < 4} continue
        lassign $words name first second value
        foreach {node other} [list $first $second $second $first] {
            if {$node eq "sump" || $node eq "sumn"} {
                dict set table $node $other [expr {[lookup $table $node $other] + [mim::number $value]}]
            }
        }
    }
    return $table
}

# Rows of net, its coupling to sump, its mirror's to sumn, difference (fF)
proc symmetry::rows {text} {
    set table [couplings $text]
    set nets {}
    foreach node {sump sumn} {
        if {![dict exists $table $node]} {
            table::fail "no wiring capacitance on $node"
        }
        foreach net [dict keys [dict get $table $node]] {
            lappend nets [expr {$node eq "sump" ? $net : [mirror $net]}]
        }
    }
    set rows {}
    foreach net [lsort -unique $nets] {
        if {$net in {sump sumn}} continue
        set positive [expr {1e15 * [lookup $table sump $net]}]
        set negative [expr {1e15 * [lookup $table sumn [mirror $net]]}]
        lappend rows [list $net $positive $negative [expr {$positive - $negative}]]
    }
    return [lsort -real -decreasing -command {apply {{a b} {expr {abs($a) < abs($b) ? -1 : abs($a) > abs($b)}}}} -index 3 $rows]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    table::main {
        if {$argc != 1} {
            table::fail "usage: tclsh measure/symmetry.tcl NETLIST"
        }
        set path [lindex $argv 0]
        if {![file readable $path]} {
            table::fail "cannot read $path"
        }
        set channel [open $path r]
        set rows [symmetry::rows [read $channel]]
        close $channel
        set worst 0.0
        set sump 0.0
        set sumn 0.0
        foreach row $rows {
            lassign $row net positive negative difference
            puts [format "%-16s %8.3f fF to sump  %8.3f fF to sumn (mirror)  %+7.3f fF" $net $positive $negative $difference]
            set worst [expr {max($worst, abs($difference))}]
            set sump [expr {$sump + $positive}]
            set sumn [expr {$sumn + $negative}]
        }
        table::figure sump_wiring_ff $sump %.3f
        table::figure sumn_wiring_ff $sumn %.3f
        table::figure symmetry_worst_ff $worst %.3f
    }
}
