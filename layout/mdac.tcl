# ----------------------------------------------------------------------
# mdac.tcl   MDAC core layout, DRC, extraction and LVS
# ----------------------------------------------------------------------

# Magic carries on after a Tcl error, so the script runs itself under catch
# to make any error fail the build
if {![info exists nested]} {
    set nested 1
    if {[catch {source [info script]} message]} {
        puts stderr "mdac.tcl: $message"
        exit 1
    }
    quit -noprompt
}

set root [file normalize ../..]
set pdk  $env(PDK_ROOT)/sky130A

# Start from an empty cell, never from an earlier run's files
if {[pwd] ne "$root/build/layout"} {error "run from build/layout"}
foreach file [glob -nocomplain *.mag *.ext *.spice *.gds] {file delete $file}

units internal
snap internal
drc off
load mdac_core -silent

# ----------------------------------------------------------------------
# Geometry helpers, all in microns
# ----------------------------------------------------------------------

proc q {v} {format %.3f [expr {round($v * 200.0) / 200.0}]}

proc rect {layer x1 y1 x2 y2} {
    box values [q [expr {min($x1, $x2)}]]um [q [expr {min($y1, $y2)}]]um \
               [q [expr {max($x1, $x2)}]]um [q [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Cut, then both metals stretched along the vertical wire
proc via1 {x y} {
    square via1 $x $y 0.13
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    square via2 $x $y 0.14
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

proc via3 {x y} {
    square via3 $x $y 0.16
    square m4 $x $y 0.165
    rect m3 [expr {$x - 0.21}] [expr {$y - 0.16}] [expr {$x + 0.21}] [expr {$y + 0.16}]
}

proc vline {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc hline {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# ----------------------------------------------------------------------
# Generated devices
# ----------------------------------------------------------------------
# Each generated cell is saved once and its rectangles are read back from
# the .mag text, so terminals follow the generator exactly.

proc shapes {cell layer} {
    global saved
    if {![info exists saved($cell)]} {
        pushstack $cell
        save
        popstack
        set saved($cell) 1
    }
    set file [open $cell.mag]
    set current ""
    set found {}
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> current]} continue
        if {$current eq $layer && [scan $line "rect %d %d %d %d" x1 y1 x2 y2] == 4} {
            lappend found [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] \
                                [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
        }
    }
    close $file
    return $found
}

proc fixed_box {cell} {
    lmap v [cellname list property $cell FIXED_BBOX] {expr {$v / 200.0}}
}

proc place {cell x y} {
    getcell $cell child 0 0 parent [expr {round($x * 200)}] [expr {round($y * 200)}]
}

proc raise_top {channel y} {
    global row_top
    if {![info exists row_top($channel)] || $y > $row_top($channel)} {
        set row_top($channel) $y
    }
}

proc body_net {model} {
    expr {[string match nfet* $model] ? "vss" : "vdd"}
}

# One finger with its guard ring, ring bottom on the row line. The gate is
# taken out to the left of the drain so that the three rising wires clear
# each other at the least channel length. Returns the ring's right edge.
proc mosfet {channel x yrow model w l d g s} {
    global drops
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model \
                  w $w l $l nf 1 topc 1 botc 0 viagb 100]
    lassign [fixed_box $cell] llx lly urx ury
    set ox [expr {$x - $llx}]
    set oy [expr {$yrow - $lly}]
    place $cell $ox $oy
    raise_top $channel [expr {$oy + $ury}]

    set contacts {}
    set gate {}
    foreach r [shapes $cell viali] {
        lassign $r x1 y1 x2 y2
        if {$y2 - $y1 > 0.25} {
            lappend contacts $r
        } elseif {$gate eq "" || $y1 > [lindex $gate 1]} {
            set gate $r
        }
    }
    set contacts [lsort -real -index 0 $contacts]

    foreach r $contacts net [list $d $s] {
        lassign $r x1 y1 x2 y2
        set xc [expr {$ox + ($x1 + $x2) / 2.0}]
        set yv [expr {$oy + $y2 + 0.06 - 0.18}]
        via1 $xc $yv
        lappend drops($channel) [list $net $xc $yv m2]
    }

    lassign $gate x1 y1 x2 y2
    lassign [lindex $contacts 0] dx1
    set yg [expr {$oy + ($y1 + $y2) / 2.0}]
    set xg [expr {$ox + $dx1 - 0.03 - 0.45}]
    hline m1 $yg [expr {$xg - 0.13}] [expr {$ox + $x2 + 0.06}] 0.23
    via1 $xg $yg
    lappend drops($channel) [list $g $xg $yg m2]

    return [expr {$ox + $urx}]
}

proc capacitor {channel x yrow size top bottom} {
    global drops
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    lassign [fixed_box $cell] llx lly urx ury
    set ox [expr {$x - $llx}]
    set oy [expr {$yrow - $lly}]
    place $cell $ox $oy
    raise_top $channel [expr {$oy + $ury}]
    lassign [lindex [shapes $cell mimcapcontact] 0] x1 y1 x2 y2
    lappend drops($channel) [list $top [expr {$ox + ($x1 + $x2) / 2.0}] [expr {$oy + $y2 - 0.2}] m4]
    lassign [lindex [shapes $cell via3] 0] x1 y1 x2 y2
    lappend drops($channel) [list $bottom [expr {$ox + ($x1 + $x2) / 2.0}] [expr {$oy + $y2 - 0.2}] m4]
    return [expr {$ox + $x2 + 0.1}]
}

# ----------------------------------------------------------------------
# Rows and channels
# ----------------------------------------------------------------------
# A row is a list of groups, each group a list of devices of one model
# side by side. Every terminal rises to its net's horizontal metal3 track
# in the channel above the row.

# Guard rings of one group stay 0.3 um apart, because contacts of two
# subcells must not overlap, and their n-wells still merge at that gap.
set group_gap   2.5
set ring_gap    0.47
set body_tie    0.6
set track_pitch 1.0

proc row {channel x yrow groups} {
    global drops group_gap ring_gap group_ends body_tie
    foreach group $groups {
        set model [lindex $group 0 0]
        set start $x
        foreach device $group {
            if {$model eq "mim"} {
                lassign $device - size top bottom
                set x [expr {[capacitor $channel $x $yrow $size $top $bottom] + 1.5}]
            } else {
                set x [expr {[mosfet $channel $x $yrow {*}$device] + $ring_gap}]
            }
        }
        lappend group_ends($channel) [list $start $x]
        if {$model ne "mim"} {
            # Body rail along the ring bottoms, tied at the group's end
            set xb [expr {$x + $body_tie}]
            hline m1 $yrow $start [expr {$xb + 0.13}] 0.23
            via1 $xb $yrow
            lappend drops($channel) [list [body_net $model] $xb $yrow m2]
        }
        set x [expr {$x + $group_gap}]
    }
    return $x
}

# Tracks share a key when their nets lie side by side, as the DAC units'
# own nets do; every other net has a track of its own.
proc track_key {net} {
    if {[regexp {^u\d+_(.*)$} $net -> key]} {return $key}
    if {[regexp {^d\d$} $net]} {return d}
    return $net
}

# A drop may name its own key as a fifth item
proc drop_key {drop} {
    if {[llength $drop] > 4} {return [lindex $drop 4]}
    return [track_key [lindex $drop 0]]
}

# Keys in first go at the bottom in that order, keys listed together share
# one track, and "-" leaves a track empty
proc plan_channel {channel ybottom {extra {}} {first {}}} {
    global drops tracks track_y track_pitch channel_top
    set keys {}
    foreach drop $drops($channel) {lappend keys [drop_key $drop]}
    foreach net $extra {lappend keys [track_key $net]}
    set slots $first
    foreach key $keys {
        if {$key ni [concat {*}$slots]} {lappend slots $key}
    }
    set tracks($channel) {}
    set y [expr {$ybottom + 0.6}]
    foreach slot $slots {
        foreach key $slot {
            set track_y($channel,$key) $y
            lappend tracks($channel) $key
        }
        set y [expr {$y + $track_pitch}]
    }
    set channel_top($channel) [expr {$y - $track_pitch + 0.6}]
    return $channel_top($channel)
}

# A jog drop {net x other jog key} joins the net's track of key to its
# track of other with a metal2 step at x
proc route_channel {channel} {
    global drops track_y trunk_x track_end
    array unset span
    foreach drop $drops($channel) {
        lassign $drop net x y layer
        set key [drop_key $drop]
        set yt $track_y($channel,$key)
        switch $layer {
            m2  {vline m2 $x $y $yt 0.2; via2 $x $yt}
            m4  {vline m4 $x $y $yt 0.3; via3 $x $yt}
            jog {
                set yj $track_y($channel,$y)
                vline m2 $x $yt $yj 0.2
                via2 $x $yt
                via2 $x $yj
                lappend span([list $net $y]) $x
            }
        }
        lappend span([list $net $key]) $x
    }
    foreach name [array names span] {
        lassign $name net key
        set xs $span($name)
        set main [expr {$key eq [track_key $net]}]
        if {$main && [info exists trunk_x($net)]} {lappend xs $trunk_x($net)}
        set yt $track_y($channel,$key)
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        hline m3 $yt $x1 $x2 0.33
        if {$main} {set track_end($net) [list $x1 $yt]}
        if {$x2 - $x1 < 0.8} {hline m3 $yt $x1 [expr {$x1 + 0.8}] 0.33}
    }
}

# ----------------------------------------------------------------------
# DAC units
# ----------------------------------------------------------------------
# Gates first, then the reference switches, NMOS and PMOS groups side by
# side for each unit. The gates' own nets are u<i>_<name>.

proc dac_groups {i} {
    set d   d$i
    set db  u${i}_db
    set gpp u${i}_gpp
    set gpn u${i}_gpn
    set gnp u${i}_gnp
    set gnn u${i}_gnn
    set n nfet_01v8
    set p pfet_01v8
    set nmos [list \
        [list $n 0.5 0.15 $db $d vss] \
        [list $n 1.0 0.15 $gpp $d u${i}_ma] \
        [list $n 1.0 0.15 u${i}_ma ck2d_s vss] \
        [list $n 0.5 0.15 $gpn $d vss] \
        [list $n 0.5 0.15 $gpn ck2d_b vss] \
        [list $n 1.0 0.15 $gnp $db u${i}_mb] \
        [list $n 1.0 0.15 u${i}_mb ck2d_s vss] \
        [list $n 0.5 0.15 $gnn $db vss] \
        [list $n 0.5 0.15 $gnn ck2d_b vss] \
        [list $n 1.0 0.15 bp$i $gpn vrefn] \
        [list $n 1.0 0.15 bn$i $gnn vrefn]]
    set pmos [list \
        [list $p 1.0 0.15 $db $d vdd] \
        [list $p 1.0 0.15 $gpp $d vdd] \
        [list $p 1.0 0.15 $gpp ck2d_s vdd] \
        [list $p 2.0 0.15 u${i}_mc $d vdd] \
        [list $p 2.0 0.15 $gpn ck2d_b u${i}_mc] \
        [list $p 1.0 0.15 $gnp $db vdd] \
        [list $p 1.0 0.15 $gnp ck2d_s vdd] \
        [list $p 2.0 0.15 u${i}_md $db vdd] \
        [list $p 2.0 0.15 $gnn ck2d_b u${i}_md] \
        [list $p 2.0 0.15 bp$i $gpp vrefp] \
        [list $p 2.0 0.15 bn$i $gnp vrefp]]
    list $nmos $pmos
}

set groups {}
for {set i 0} {$i < 8} {incr i} {lappend groups {*}[dac_groups $i]}
row dac 0 0 $groups
plan_channel dac [expr {$row_top(dac) + 0.6}] {cfop cfon}

# ----------------------------------------------------------------------
# Capacitor array
# ----------------------------------------------------------------------
# Four rows of five units around a common centroid, in a ring of dummies
# whose plates are shorted to vss. Pk and Nk are the two halves of
# sampling unit k, F and G the feedback units. Each unit's bottom plate
# leaves on metal2 from a via in its own metal3 tab, at an offset set by
# its row, so every unit sees the same wiring over its plates. Top plates
# reach a metal4 line in the gap above or below their row: sump lines lie
# in gaps 1 and 3, sumn lines in gaps 0, 2 and 4, so each active unit has
# one line of each node beside it and the two nodes never run side by side.
#
# A tab also couples about 0.14 fF into the summing node of the unit to
# its right. Each unit's halves are placed so that this term cancels in
# the unit's signed coupling, and F and G cancel it between them, so the
# wiring adds the same to every unit and each side's gain stays at 4.

set pattern {
    {P0 N0 N1 P1 P2}
    {N4 F  P3 G  N2}
    {N3 G  P4 F  N7}
    {P5 P6 N6 N5 P7}
}
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 4.85 l 4.85]
lassign [fixed_box $unit] plate_left plate_bottom - plate_top
lassign [lindex [shapes $unit via3] 0] strip_left - strip_right
lassign [lindex [shapes $unit mimcapcontact] 0] top_left - top_right top_top
set plate_right [expr {$strip_right + 0.1}]
set top_x       [expr {($top_left + $top_right) / 2.0}]
set tab         2.7
set pitch_x     [expr {$plate_right + $tab - $plate_left + 1.2}]
set pitch_y     8.0
set wire_pitch  0.65
set array_left  5.0
set array_base  [expr {$channel_top(dac) + 3.6}]

proc unit_center {row column} {
    global array_left array_base plate_left plate_bottom pitch_x pitch_y
    list [expr {$array_left - $plate_left + $column * $pitch_x}] \
         [expr {$array_base - $plate_bottom + $row * $pitch_y}]
}

# Bottom plate down to its track in the DAC channel
proc plate_wire {net xw yc yexit} {
    global drops
    via2 $xw $yc
    vline m2 $xw $yc $yexit 0.2
    via2 $xw $yexit
    via3 $xw $yexit
    square m3 $xw $yexit 0.25
    lappend drops(dac) [list $net $xw $yexit m4]
}

for {set row 0} {$row < 6} {incr row} {
    for {set column 0} {$column < 7} {incr column} {
        lassign [unit_center $row $column] xc yc
        place $unit $xc $yc
        rect m3 [expr {$xc + $plate_right}] [expr {$yc + $plate_bottom}] \
                [expr {$xc + $plate_right + $tab}] [expr {$yc + $plate_top}]
        if {$row == 0 || $row == 5 || $column == 0 || $column == 6} {
            rect m4 [expr {$xc + $top_right - 0.1}] [expr {$yc - 1.0}] \
                    [expr {$xc + $strip_left + 0.1}] [expr {$yc + 1.0}]
            if {($row == 0 || $row == 5) && $column < 6} {
                rect m3 [expr {$xc + $plate_right + $tab}] [expr {$yc - 1.0}] \
                        [expr {$xc + $pitch_x + $plate_left}] [expr {$yc + 1.0}]
            }
            if {($column == 0 || $column == 6) && $row < 5} {
                rect m3 [expr {$xc - 1.0}] [expr {$yc + $plate_top}] \
                        [expr {$xc + 1.0}] [expr {$yc + $pitch_y + $plate_bottom}]
            }
            continue
        }
        set name [lindex $pattern [expr {$row - 1}] [expr {$column - 1}]]
        switch -glob $name {
            P* {set net bp[string index $name 1]; set node sump}
            N* {set net bn[string index $name 1]; set node sumn}
            F  {set net cfop; set node sump}
            G  {set net cfon; set node sumn}
        }
        set side [expr {($row % 2 == 1) == ($node eq "sump") ? 1 : -1}]
        set xw [expr {$xc + $plate_right + 0.35 + ($row - 1) * $wire_pitch}]
        plate_wire $net $xw $yc [expr {$array_base - 0.8 - ($row - 1) * 0.8}]
        vline m4 [expr {$xc + $top_x}] [expr {$yc + $side * ($top_top - 0.2)}] \
                 [expr {$yc + $side * ($pitch_y / 2.0 + 0.2)}] 0.4
    }
}

# Dummy ring to vss from its corner unit
lassign [unit_center 0 0] xc yc
plate_wire vss [expr {$xc + $plate_right + 0.35}] $yc [expr {$array_base - 0.8}]

# Summing lines across all active columns, sump gathered on the left and
# sumn on the right
lassign [unit_center 0 1] first_x
lassign [unit_center 0 5] last_x
set line_left  [expr {$first_x + $plate_left - 0.6}]
set line_right [expr {$last_x + $plate_right + $tab + 0.6}]
set sump_x [expr {$array_left - 1.5}]
set sumn_x [expr {$last_x + $pitch_x + $plate_right + $tab + 1.5}]
for {set gap 0} {$gap < 5} {incr gap} {
    lassign [unit_center $gap 0] - yc
    set yline [expr {$yc + $pitch_y / 2.0}]
    if {$gap % 2 == 1} {
        hline m4 $yline [expr {$sump_x - 0.3}] $line_right 0.4
    } else {
        hline m4 $yline $line_left [expr {$sumn_x + 0.3}] 0.4
    }
}
lassign [unit_center 0 0] - yc
set sum_start(sump) [list $sump_x [expr {$yc + 1.5 * $pitch_y}]]
set sum_start(sumn) [list $sumn_x [expr {$yc + 0.5 * $pitch_y}]]
lassign [unit_center 5 0] - array_top
set array_top [expr {$array_top + $plate_top}]
set array_right [expr {$sumn_x + 0.3}]

# ----------------------------------------------------------------------
# Amplifier, switches and clock buffers
# ----------------------------------------------------------------------
# Device lists are {model w l drain gate source}, one finger each. The
# OTA's own nets carry o_ and the CMFB's c_. The OTA's positive input is
# sumn, so VRESP = VCM + 4 (VINP - VDACP).

proc fingers {pattern args} {
    set list {}
    foreach index $pattern {lappend list [lindex $args $index]}
    return $list
}

set n  nfet_01v8
set nl nfet_01v8_lvt
set p  pfet_01v8
set pl pfet_01v8_lvt

# Top-plate switches, input pair and tail, mirrored about the pair
set tail [list $n 5.3 2 tail ibias vss]
set row1 [list \
    [lrepeat 4 [list $pl 5 0.35 sump ck1_b vcmi]] \
    [lrepeat 2 [list $nl 5 0.15 sump ck1_s vcmi]] \
    [concat [lrepeat 5 $tail] \
        [fingers {0 1 1 0 0 1 1 0} [list $n 5 0.25 foldn sumn tail] [list $n 5 0.25 foldp sump tail]] \
        [lrepeat 5 $tail]] \
    [lrepeat 2 [list $nl 5 0.15 sumn ck1_s vcmi]] \
    [lrepeat 4 [list $pl 5 0.35 sumn ck1_b vcmi]]]

# OTA bias, sinks and NMOS cascodes, NMOS switches and buffers
set row2 [list \
    [concat \
        [list [list $n 4 2 ibias ibias vss] [list $n 4 2 vbp ibias vss] [list $n 4 2 vbp ibias vss] \
              [list $n 4 2 vbcp ibias vss] [list $n 2 2 o_bn1 vbcn vss] [list $n 4 0.5 vbcn vbcn o_bn1]] \
        [fingers {0 1 1 0 0 1 1 0} [list $n 6 1 sinkp cmfb vss] [list $n 6 1 sinkn cmfb vss]] \
        [fingers {0 1 1 0} [list $n 6 0.5 vresp vbcn sinkp] [list $n 6 0.5 vresn vbcn sinkn]] \
        [list [list $n 4 0.15 vresp ck2d_b vcm] [list $n 4 0.15 vresn ck2d_b vcm] \
              [list $nl 5 0.15 cfop ck2d_b vcm] [list $nl 5 0.15 cfon ck2d_b vcm] \
              [list $n 2 0.15 ck1_b ck1 vss] [list $n 2 0.15 ck1_s ck1_b vss] \
              [list $n 2 0.15 ck2d_b ck2d vss] [list $n 2 0.15 ck2d_s ck2d_b vss]]] \
    [fingers {0 1 1 0} [list $nl 5 0.15 cfop ck2d_s vresp] [list $nl 5 0.15 cfon ck2d_s vresn]]]

# Folding sources, PMOS cascodes and bias, PMOS switches and buffers
set row3 [list \
    [concat \
        [fingers [lrepeat 8 0 1 1 0] [list $p 10 1 foldp vbp vdd] [list $p 10 1 foldn vbp vdd]] \
        [fingers {0 1 1 0 0 1 1 0 0 1 1 0} [list $p 8 0.5 vresp vbcp foldp] [list $p 8 0.5 vresn vbcp foldn]] \
        [lrepeat 4 [list $p 8 1 o_bp1 vbp vdd]] \
        [lrepeat 5 [list $p 6.2 0.5 vbp vbcp o_bp1]] \
        [list [list $p 3 1 o_bp3 vbcp vdd]] \
        [lrepeat 2 [list $p 7.5 0.5 vbcp vbcp o_bp3]] \
        [lrepeat 2 [list $p 8 1 vbcn vbp vdd]] \
        [list [list $p 4 0.15 vresp ck2d_s vcm] [list $p 4 0.15 vresp ck2d_s vcm] \
              [list $p 4 0.15 vresn ck2d_s vcm] [list $p 4 0.15 vresn ck2d_s vcm] \
              [list $pl 10 0.35 cfop ck2d_s vcm] [list $pl 10 0.35 cfon ck2d_s vcm] \
              [list $p 4 0.15 ck1_b ck1 vdd] [list $p 4 0.15 ck1_s ck1_b vdd] \
              [list $p 4 0.15 ck2d_b ck2d vdd] [list $p 4 0.15 ck2d_s ck2d_b vdd]]] \
    [fingers {0 1 1 0} [list $pl 10 0.35 cfop ck2d_b vresp] [list $pl 10 0.35 cfon ck2d_b vresn]]]

# CMFB, mirrored about its buffers and reference
set row4 [list \
    [list {mim 2.09 vresp cmfb} {mim 4.32 c_tpp c_btp} {mim 4.32 c_tpn c_btn} {mim 2.09 vresn cmfb}] \
    [list \
        [list $n 0.42 0.15 c_tpp c_ck1d vcm] [list $n 0.42 0.15 c_btp c_ck1d c_vref] \
        [list $n 0.42 0.15 c_tpp c_ck2d vresp] [list $n 0.42 0.15 c_btp c_ck2d cmfb] \
        [list $n 0.42 0.15 c_ck1b ck1 vss] [list $n 0.42 0.15 c_ck1d c_ck1b vss] \
        [list $n 4 2 c_rp ibias vss] [list $n 6.3 1 c_vref c_vref vss] \
        [list $n 0.42 0.15 c_ck2b ck2 vss] [list $n 0.42 0.15 c_ck2d c_ck2b vss] \
        [list $n 0.42 0.15 c_btn c_ck2d cmfb] [list $n 0.42 0.15 c_tpn c_ck2d vresn] \
        [list $n 0.42 0.15 c_btn c_ck1d c_vref] [list $n 0.42 0.15 c_tpn c_ck1d vcm]] \
    [list \
        [list $p 0.84 0.15 c_ck1b ck1 vdd] [list $p 0.84 0.15 c_ck1d c_ck1b vdd] \
        [list $p 4 0.5 c_rp c_rp vdd] [list $p 4 0.5 c_vref c_rp vdd] \
        [list $p 0.84 0.15 c_ck2b ck2 vdd] [list $p 0.84 0.15 c_ck2d c_ck2b vdd]] \
    [list \
        [list $pl 0.42 0.35 c_tpp c_ck1b vcm] [list $pl 0.42 0.35 c_btp c_ck1b c_vref] \
        [list $pl 0.42 0.35 c_tpp c_ck2b vresp] [list $pl 0.42 0.35 c_btp c_ck2b cmfb] \
        [list $pl 0.42 0.35 c_btn c_ck2b cmfb] [list $pl 0.42 0.35 c_tpn c_ck2b vresn] \
        [list $pl 0.42 0.35 c_btn c_ck1b c_vref] [list $pl 0.42 0.35 c_tpn c_ck1b vcm]]]

# The input pair's gates take tracks of their own, so that the switches'
# summing drops of both sides rise equally far beside their ck1_b and
# ck1_s drops to the one bottom track that sump and sumn share. Each
# side's two tracks are joined midway between a body tie and the pair
# group's outermost drop, clear of every clock drop.
proc pair_tracks {} {
    global drops group_ends group_gap body_tie
    foreach bounds $group_ends(row1) {
        lassign $bounds start end
        set inside {}
        set nets {}
        foreach drop $drops(row1) {
            lassign $drop net x
            if {$x >= $start && $x <= $end} {
                lappend inside $x
                lappend nets $net
            }
        }
        if {"tail" in $nets} break
    }

    set drops(row1) [lmap drop $drops(row1) {
        lassign $drop net x
        if {$net in {sump sumn} && $x >= $start && $x <= $end} {lappend drop ${net}_gate}
        set drop
    }]

    set left_tie  [expr {$start - $group_gap + $body_tie}]
    set right_tie [expr {$end + $body_tie}]
    set left_jog  [expr {([tcl::mathfunc::min {*}$inside] + $left_tie) / 2.0}]
    set right_jog [expr {([tcl::mathfunc::max {*}$inside] + $right_tie) / 2.0}]
    lappend drops(row1) [list sump $left_jog sump_gate jog sump]
    lappend drops(row1) [list sumn $right_jog sumn_gate jog sumn]
}

# Bottom tracks. In row1 the summing tracks come first and the clocks
# last, and sump takes the upper pair track, under vcmi, which partly
# makes up for the third array line of sumn. In row2 and row3 the
# feedback plates lie between DC tracks, more than 8 um below the CK1
# clocks. The CMFB's sensing node lies equally far from both outputs so
# that no differential signal reaches the common-mode loop.
set first(row1) {{sump sumn} sumn_gate sump_gate vcmi vss vdd ibias tail
                 foldn foldp ck1_s ck1_b}
set first(row2) {vss cfop vcm cfon ibias}
set first(row3) {vdd cfop vcm cfon vbp}
set first(row4) {c_btp c_tpp vresp - cmfb - vresn c_tpn c_btn -}

set y [expr {$array_top + 2.0}]
foreach channel {row1 row2 row3 row4} {
    row $channel 5.0 $y [set $channel]
    if {$channel eq "row1"} {
        pair_tracks
        foreach net {sump sumn} {
            lassign $sum_start($net) x ys
            lappend drops(row1) [list $net $x $ys m4]
        }
    }
    if {![info exists first($channel)]} {set first($channel) {}}
    set y [expr {[plan_channel $channel [expr {$row_top($channel) + 0.6}] {} $first($channel)] + 1.5}]
}

# ----------------------------------------------------------------------
# Trunks
# ----------------------------------------------------------------------
# Every net with tracks in more than one channel gets a vertical metal4
# trunk right of the array, in the order below. The trunks start 10 um
# right of row1, outside Magic's 8 um coupling halo around the summing
# wiring, because a trunk beside one summing node alone sets the two
# sides' gains apart. The feedback plates sit between DC trunks, more than
# 8 um from the CK1 clocks, because a CK1 edge on one feedback plate alone
# leaks through the opening top-plate switches into one summing node and
# shows as a residue offset.

set channels {dac row1 row2 row3 row4}
set trunk_order {vss cfop vcm cfon vdd vresp ibias vresn vbp vbcp vbcn
                 cmfb foldp foldn ck2d ck2d_b ck2d_s ck1 ck1_b ck1_s}
foreach channel $channels {
    foreach drop $drops($channel) {
        set net [lindex $drop 0]
        if {$net eq [track_key $net]} {lappend seen($net) $channel}
    }
}

set trunk_nets {}
foreach net [lsort [array names seen]] {
    if {[llength [lsort -unique $seen($net)]] > 1} {
        if {$net ni $trunk_order} {error "net $net has no place in trunk_order"}
        lappend trunk_nets $net
    }
}
lassign [lindex $group_ends(row1) end] - row1_end
set x [expr {max($array_right, $row1_end) + 10.0}]
foreach net $trunk_order {
    if {$net ni $trunk_nets} continue
    set trunk_x($net) $x
    set x [expr {$x + 0.8}]
}

foreach channel $channels {route_channel $channel}

foreach net $trunk_nets {
    set ys {}
    foreach channel $channels {
        if {[info exists track_y($channel,$net)] && $channel in $seen($net)} {
            lappend ys $track_y($channel,$net)
            via3 $trunk_x($net) $track_y($channel,$net)
        }
    }
    vline m4 $trunk_x($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys] 0.3
}

# ----------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------

set ports {bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7
           d0 d1 d2 d3 d4 d5 d6 d7 ck1 ck2 ck2d vrefp vrefn vcm vcmi ibias
           vresp vresn vdd vss}
set index 0
foreach net $ports {
    lassign $track_end($net) x y
    box values [q $x]um [q [expr {$y - 0.15}]]um [q [expr {$x + 0.3}]]um [q [expr {$y + 0.15}]]um
    label $net c m3
    port make [incr index]
}

# ----------------------------------------------------------------------
# Save
# ----------------------------------------------------------------------

select top cell
save mdac_core
gds write mdac_core.gds

# ----------------------------------------------------------------------
# DRC
# ----------------------------------------------------------------------

drc style drc(full)
drc on
drc check
drc catchup
set drc_errors 0
foreach {why boxes} [drc listall why] {
    puts "DRC: [llength $boxes] x $why, first at [lindex $boxes 0]"
    incr drc_errors [llength $boxes]
}
puts "DRC errors: $drc_errors"

# ----------------------------------------------------------------------
# Extraction, capacitance only
# ----------------------------------------------------------------------

extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o mdac_core.lvs.spice
ext2spice default
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o mdac_core.pex.spice

# ----------------------------------------------------------------------
# LVS
# ----------------------------------------------------------------------
# Dummy units have both plates on vss. They are dropped from the layout
# netlist before the match, as the sign-off LVS drops shorted dummies.

set file [open mdac_core.lvs.spice]
set lines [split [read $file] \n]
close $file
set file [open layout.spice w]
set dummies 0
foreach line $lines {
    if {[regexp {^X\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 } $line -> top bottom] && $top eq $bottom} {
        incr dummies
        continue
    }
    puts $file $line
}
close $file
puts "Dummy units dropped: $dummies"

# netgen reads neither kind of inline comment
set file [open schematic.spice w]
puts $file "* mdac_core schematic for LVS"
foreach block {ota cmfb mdac_core} {
    set netlist [open $root/netlist/$block.sp]
    foreach line [split [read $netlist] \n] {
        puts $file [regsub {\s+[;$].*$} $line ""]
    }
    close $netlist
}
close $file

catch {exec netgen -batch lvs "layout.spice mdac_core" "schematic.spice mdac_core" \
           $pdk/libs.tech/netgen/sky130A_setup.tcl mdac_core.lvs.log} netgen_output
set file [open mdac_core.lvs.log]
set report [read $file]
close $file
set lvs_ok [regexp {Final result: Circuits match uniquely\.} $report]
puts "LVS: [expr {$lvs_ok ? "match" : "MISMATCH, see build/layout/mdac_core.lvs.log"}]"

if {$drc_errors > 0 || !$lvs_ok} {exit 1}
