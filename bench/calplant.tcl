# ----------------------------------------------------------------------
# calplant.tcl   Calibration of an extracted core with a planted unit
# ----------------------------------------------------------------------
# Usage: tclsh bench/calplant.tcl OUT
# The calib bench runs through signoff at ss without mismatch, which
# leaves its header and the extracted core in the run folder. Unit 3 is
# then drawn 1 % larger in area on both sides in a copy of that netlist,
# and calib runs again on the copy.

source [file join [file dirname [info script]] .. measure mim.tcl]
source [file join [file dirname [info script]] .. measure table.tcl]

namespace eval calplant {
    variable root  [file normalize [file join [file dirname [info script]] ..]]
    variable scale [expr {sqrt(1.01)}]
    variable unit  3
}

proc calplant::slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc calplant::figures {text} {
    set result [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Netlist text with both sides of unit drawn scale times wider and longer
# in mdac_core. Continuation lines are joined first.
proc calplant::plant {text unit scale} {
    set units [mim::units $text]
    set instances [concat [dict get [dict get $units p$unit] instances] [dict get [dict get $units n$unit] instances]]

    set joined {}
    foreach line [split $text "\n"] {
        if {[string match "+*" [string trimleft $line]] && [llength $joined] > 0} {
            lset joined end "[lindex $joined end] [string range [string trimleft $line] 1 end]"
        } else {
            lappend joined $line
        }
    }

    set lines {}
    set count 0
    set inside 0
    foreach line $joined {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "mdac_core"} {
            set inside 1
        } elseif {$inside && [lindex $words 0] eq ".ends"} {
            set inside 0
        } elseif {$inside && [lindex $words 0] in $instances} {
            foreach size {w l} {
                if {![regexp -nocase "\\m$size=(\\S+)" $line -> value]} {
                    table::fail "[lindex $words 0] has no $size"
                }
                set grown [format %.5f [expr {[mim::number $value] * $scale}]]
                set line [regsub -nocase "\\m$size=\\S+" $line "$size=$grown"]
            }
            incr count
        }
        lappend lines $line
    }
    if {$count != [llength $instances]} {
        table::fail "$count of [llength $instances] instances of unit $unit were planted"
    }
    return [join $lines "\n"]
}

# Weight of the planted unit against the mean of the others, %
proc calplant::weight_high_pct {figures unit} {
    set others {}
    for {set index 0} {$index < 8} {incr index} {
        if {![dict exists $figures weight_${index}_mv]} {
            table::fail "no weight_${index}_mv among the figures"
        }
        set weight [dict get $figures weight_${index}_mv]
        if {$index == $unit} {
            set planted $weight
        } else {
            lappend others $weight
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$others] / 7.0}]
    return [expr {100.0 * ($planted / $mean - 1.0)}]
}

proc calplant::main {argv} {
    variable root
    variable scale
    variable unit
    if {[llength $argv] != 1} {
        table::fail "usage: tclsh bench/calplant.tcl OUT"
    }
    set out [file normalize [lindex $argv 0]]
    cd $root

    # Intact core through signoff
    set reference [file join $out reference]
    if {[catch {exec signoff sim signoff/rumdac.toml calib --corner ss --samples 0 -j 1 --out $reference 2>@1} log]} {
        table::fail "the reference calib run failed: [string range $log end-600 end]"
    }
    set run [file join $reference spec calib ss]
    foreach name {header.spice cells.spice command.log} {
        if {![file readable [file join $run $name]]} {
            table::fail "the reference run left no $name in $run"
        }
    }
    set intact [figures [slurp [file join $run command.log]]]

    # Copy of the netlist with the planted unit
    set lines [list [plant [slurp [file join $run cells.spice]] $unit $scale]]
    set planted_folder [file join $out planted]
    file delete -force $planted_folder
    file mkdir $planted_folder
    set copy [file join $planted_folder cells_planted.spice]
    table::write_lines $copy $lines

    # Calib on the copy
    set ::env(SIGNOFF_DIR) $planted_folder
    set ::env(SIGNOFF_HEADER) [file join $run header.spice]
    set ::env(SIGNOFF_NETLIST) $copy
    set status [catch {exec tclsh [file join $root bench calib.tcl] 2>@1} output]
    table::write_lines [file join $planted_folder command.log] [list $output]
    if {$status} {
        table::fail "calib on the planted core failed: [string range $output end-600 end]"
    }
    set planted [figures $output]
    set model_error ""
    foreach row [table::read [file join $planted_folder calib_weights.dat] {unit error_pct}] {
        if {[dict get $row unit] == $unit} {
            set model_error [dict get $row error_pct]
        }
    }
    if {$model_error eq ""} {
        table::fail "calib_weights.dat has no row for unit $unit"
    }

    table::figure intact_weight_high_pct [weight_high_pct $intact $unit]
    table::figure intact_inl_cal_lsb [dict get $intact inl_cal_lsb]
    table::figure intact_inl_uncal_lsb [dict get $intact inl_uncal_lsb]
    table::figure planted_weight_high_pct [weight_high_pct $planted $unit]
    table::figure planted_weight_model_error_pct $model_error
    table::figure planted_inl_cal_lsb [dict get $planted inl_cal_lsb]
    table::figure planted_inl_uncal_lsb [dict get $planted inl_uncal_lsb]
    table::figure planted_missing_codes [dict get $planted missing_codes] %d
    table::figure planted_end_codes_lost [dict get $planted end_codes_lost] %d
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    table::main {calplant::main $argv}
}
