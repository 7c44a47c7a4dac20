# ----------------------------------------------------------------------
# mim.tcl   MDAC units found by their nets in a netlist
# ----------------------------------------------------------------------
# An extracted core renumbers its devices, so each unit's MIM capacitor is
# found by the nets on its plates. The top plate is the first node.

source [file join [file dirname [info script]] table.tcl]

namespace eval mim {
    variable model sky130_fd_pr__cap_mim_m3_1
}

# SPICE number with its scale suffix
proc mim::number {word} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set word [string tolower $word]
    if {[string is double -strict $word]} {
        return [expr {double($word)}]
    }
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])[a-z]*$} $word -> mantissa suffix]
            || ![string is double -strict $mantissa]} {
        table::fail "'$word' is not a number"
    }
    return [expr {$mantissa * [dict get $scales $suffix]}]
}

# Body lines of one subcircuit, continuations joined, lower case
proc mim::subcircuit {text name} {
    set lines {}
    foreach line [split [string tolower $text] "\n"] {
        set line [string trim $line]
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set body {}
    set inside 0
    foreach line $lines {
        if {!$inside && [lindex $line 0] eq ".subckt" && [lindex $line 1] eq $name} {
            set inside 1
        } elseif {$inside && [lindex $line 0] eq ".ends"} {
            return $body
        } elseif {$inside && $line ne "" && ![string match "\\**" $line]} {
            lappend body [lindex [split $line ";$"] 0]
        }
    }
    table::fail "no subcircuit $name"
}

# Unit key of a plate pair, or "" for a capacitor that is no unit
proc mim::unit_of {top bottom} {
    if {$top eq "sump" && [regexp {^bp([0-7])$} $bottom -> index]} {
        return p$index
    }
    if {$top eq "sumn" && [regexp {^bn([0-7])$} $bottom -> index]} {
        return n$index
    }
    if {$top eq "sump" && $bottom eq "cfop"} {
        return fp
    }
    if {$top eq "sumn" && $bottom eq "cfon"} {
        return fn
    }
    return ""
}

# Wiring couplings of each unit to the summing nodes, with their signs. A
# unit's two plates move in opposite directions, so its plate on the other
# side couples into this side's summing node with the opposite sign.
proc mim::couplings {unit} {
    set index [string index $unit 1]
    switch -glob -- $unit {
        fp { return {{sump cfop 1} {sump vresp 1} {sump cfon -1} {sump vresn -1}} }
        fn { return {{sumn cfon 1} {sumn vresn 1} {sumn cfop -1} {sumn vresp -1}} }
        p* { return [list [list sump bp$index 1] [list sump bn$index -1]] }
        n* { return [list [list sumn bn$index 1] [list sumn bp$index -1]] }
    }
}

# Every unit: its MIM instance names and its signed wiring coupling in
# farads
proc mim::units {text {cell mdac_core}} {
    variable model
    set units [dict create]
    foreach key {p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 fp fn} {
        dict set units $key [dict create instances {} coupling 0.0]
    }

    set body [subcircuit $text $cell]
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        if {[string index $name 0] eq "x"} {
            set nodes {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} break
                lappend nodes $word
            }
            if {[lindex $nodes end] ne $model} continue
            if {[llength $nodes] != 3} {
                table::fail "$name has [expr {[llength $nodes] - 1}] plates, not 2"
            }
            lassign $nodes top bottom
            set unit [unit_of $top $bottom]
            if {$unit eq "" && [unit_of $bottom $top] ne ""} {
                table::fail "$name has its top plate on $bottom, not on the summing node"
            }
            if {$unit ne ""} {
                dict with units $unit {
                    lappend instances $name
                }
            }
        } elseif {[string index $name 0] eq "c" && [llength $words] >= 4} {
            set pair [lsort [lrange $words 1 2]]
            set farads [number [lindex $words 3]]
            foreach unit [dict keys $units] {
                foreach term [couplings $unit] {
                    lassign $term first second sign
                    if {[lsort [list $first $second]] eq $pair} {
                        dict with units $unit {
                            set coupling [expr {$coupling + $sign * $farads}]
                        }
                    }
                }
            }
        }
    }

    dict for {unit value} $units {
        if {[llength [dict get $value instances]] == 0} {
            table::fail "no $model between the nets of unit $unit"
        }
    }
    return $units
}

# Unit capacitance in the loaded deck, as an ngspice expression
proc mim::expression {units unit {path xdut.xmdac}} {
    set terms {}
    foreach name [dict get $units $unit instances] {
        lappend terms "@c.$path.$name.c1\[capacitance\]"
    }
    lappend terms [format %.6e [dict get $units $unit coupling]]
    return [join $terms " + "]
}
