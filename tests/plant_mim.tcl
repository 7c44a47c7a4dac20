# ----------------------------------------------------------------------
# plant_mim.tcl   Unit capacitance read through a planted large unit
# ----------------------------------------------------------------------
# Usage: tclsh tests/plant_mim.tcl
# A copy of the core with positive unit 3 drawn 1% larger in area is
# loaded in ngspice at typical, each unit is found by its nets, and its
# value is read as the weights bench reads it. Unit 3 must read above unit
# 2 by exactly the ratio of two lone capacitors of the same sizes, and
# every other unit must read the same as unit 2.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root measure mim.tcl]

if {![info exists ::env(PDK_ROOT)]} {
    puts "FAIL plant_mim: PDK_ROOT is not set"
    exit 1
}
set work [file join $root build tests plant_mim]
file mkdir $work

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Copy of the core, unit 3 larger
set side [format %.4f [expr {4.85 * sqrt(1.01)}]]
set core [slurp [file join $root netlist mdac_core.sp]]
set planted [regsub -line {^(xcsp3\s+sump\s+bp3\s+sky130_fd_pr__cap_mim_m3_1)\s+w=4.85\s+l=4.85} $core "\\1 w=$side l=$side"]
if {$planted eq $core} {
    puts "FAIL plant_mim: unit 3 of the positive side was not found in netlist/mdac_core.sp"
    exit 1
}
set channel [open [file join $work core.sp] w]
puts $channel $planted
close $channel
set units [mim::units $planted]

# Loaded deck
set keys {p0 p1 p2 p3 p4 p5 p6 p7 n0 n1 n2 n3 n4 n5 n6 n7 fp fn}
set deck [list "plant_mim: unit capacitances of a planted core"]
lappend deck ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
lappend deck ".include [file join $work core.sp]"
lappend deck ".include [file join $root netlist ota.sp]" ".include [file join $root netlist cmfb.sp]"
regexp -line {^\.subckt mdac_core (.*)$} [string map {"\n+" " "} $planted] -> ports
lappend deck ".subckt stage $ports" "xmdac $ports mdac_core" ".ends stage"
lappend deck "xdut $ports stage"
lappend deck "xlarge a 0 sky130_fd_pr__cap_mim_m3_1 w=$side l=$side" "xnominal b 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85"
lappend deck ".control" "set numdgt=10" "let large = @c.xlarge.c1\[capacitance\]" "let nominal = @c.xnominal.c1\[capacitance\]" "let expected = large / nominal"
foreach key $keys {
    lappend deck "let $key = [mim::expression $units $key]"
}
lappend deck "echo \"@@caps [join [lmap key $keys {string cat {$&} $key}] { }]\"" {echo "@@expected $&expected"} .endc .end
set channel [open [file join $work plant.sp] w]
puts $channel [join $deck "\n"]
close $channel

# ngspice exits non-zero here because the deck runs no analysis
catch {exec ngspice -b [file join $work plant.sp] 2>@1} log
if {![regexp -line {^@@expected ([-+0-9.eE]+)\s*$} $log -> expected] || $expected < 1.005} {
    puts "FAIL plant_mim: no reference ratio: [string range $log end-400 end]"
    exit 1
}
if {![regexp -line {^@@caps (.*)$} $log -> values] || [llength $values] != [llength $keys]} {
    puts "FAIL plant_mim: no capacitances printed"
    exit 1
}
set caps [dict create]
foreach key $keys value $values {
    if {![string is double -strict $value] || $value <= 0} {
        puts "FAIL plant_mim: unit $key read '$value'"
        exit 1
    }
    dict set caps $key $value
}

# Unit 3 high by 1%, the rest equal
set ratio [expr {[dict get $caps p3] / [dict get $caps p2]}]
set failed [expr {abs($ratio / $expected - 1.0) > 1e-4}]
foreach key $keys {
    set units_in_key [expr {[string match f* $key] ? 2.0 : 1.0}]
    if {$key ne "p3" && abs([dict get $caps $key] / [dict get $caps p2] / $units_in_key - 1.0) > 1e-4} {
        set failed 1
    }
}
puts [format "plant_mim: unit 3 reads %.5f of unit 2, the lone pair %.5f" $ratio $expected]
if {$failed} {
    puts "FAIL plant_mim: [dict get $caps p3] against [dict get $caps p2]"
    exit 1
}
puts "plant_mim passed"
