# ----------------------------------------------------------------------
# sndr.tcl   SNDR of a coherent sine record
# ----------------------------------------------------------------------
# Usage: tclsh measure/sndr.tcl TABLE CYCLES COLUMN FULL_SCALE [SPECTRUM]
# COLUMN of TABLE holds one coherent record in order, with CYCLES input
# periods in it, and FULL_SCALE is the peak of a full-scale sine in the
# same units (512 for 10-bit codes). No window is applied. The signal is
# bin CYCLES, and every other bin up to N/2 but DC is noise and
# distortion. SPECTRUM, if given, receives the spectrum in dBFS a bin.

package require math::fourier
source [file join [file dirname [info script]] table.tcl]

namespace eval sndr {}

# Mean-square power a bin, one-sided, bins 0 to N/2
proc sndr::powers {samples} {
    set count [llength $samples]
    if {$count < 16} {
        table::fail "$count samples are too few for a spectrum"
    }
    foreach value $samples {
        if {![string is double -strict $value] || [catch {expr {abs($value) < 1e300}} finite] || !$finite} {
            table::fail "sample '$value' is not a finite number"
        }
    }
    set bins [math::fourier::dft $samples]
    set powers {}
    for {set k 0} {$k <= $count / 2} {incr k} {
        lassign [lindex $bins $k] re im
        set power [expr {($re * $re + $im * $im) / double($count) / $count}]
        if {$k > 0 && 2 * $k < $count} {
            set power [expr {2.0 * $power}]
        }
        lappend powers $power
    }
    return $powers
}

proc sndr::check_cycles {count cycles} {
    if {![string is integer -strict $cycles] || $cycles < 1 || 2 * $cycles >= $count} {
        table::fail "$cycles cycles do not fit $count samples"
    }
}

proc sndr::ratio_db {powers cycles} {
    set signal [lindex $powers $cycles]
    if {$signal <= 0.0} {
        table::fail "no signal at bin $cycles"
    }
    set noise 0.0
    for {set k 1} {$k < [llength $powers]} {incr k} {
        if {$k != $cycles} {
            set noise [expr {$noise + [lindex $powers $k]}]
        }
    }
    if {$noise <= 0.0} {
        set noise [expr {$signal * 1e-30}]
    }
    return [expr {10.0 * log10($signal / $noise)}]
}

proc sndr::levels_dbfs {powers full_scale} {
    if {![string is double -strict $full_scale] || $full_scale <= 0.0} {
        table::fail "full scale '$full_scale' is not a positive number"
    }
    set reference [expr {$full_scale * $full_scale / 2.0}]
    set levels {}
    foreach power $powers {
        lappend levels [expr {10.0 * log10(max($power, $reference * 1e-30) / $reference)}]
    }
    return $levels
}

proc sndr::sndr_db {samples cycles} {
    check_cycles [llength $samples] $cycles
    return [ratio_db [powers $samples] $cycles]
}

# Bins 0 to N/2 in dB against a full-scale sine of peak full_scale
proc sndr::spectrum_dbfs {samples full_scale} {
    return [levels_dbfs [powers $samples] $full_scale]
}

# Both from one transform, full scale 512 for 10-bit codes
proc sndr::analyse {samples cycles {full_scale 512}} {
    check_cycles [llength $samples] $cycles
    set powers [powers $samples]
    set value [ratio_db $powers $cycles]
    set levels [levels_dbfs $powers $full_scale]
    return [dict create sndr_db $value enob_bits [expr {($value - 1.76) / 6.02}] \
        signal_dbfs [lindex $levels $cycles] spectrum_dbfs $levels]
}

# Spectrum table for plots, one bin a row
proc sndr::write_spectrum {path levels} {
    set channel [open $path w]
    puts $channel "bin dbfs"
    set bin 0
    foreach level $levels {
        puts $channel [format "%d %.3f" $bin $level]
        incr bin
    }
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    table::main {
        if {$argc < 4 || $argc > 5} {
            table::fail "usage: tclsh measure/sndr.tcl TABLE CYCLES COLUMN FULL_SCALE \[SPECTRUM\]"
        }
        lassign $argv path cycles column full_scale spectrum
        set samples {}
        foreach row [table::read $path $column] {
            lappend samples [dict get $row $column]
        }
        set result [sndr::analyse $samples $cycles $full_scale]
        table::figure samples [llength $samples] %d
        table::figure signal_dbfs [dict get $result signal_dbfs] %.3f
        table::figure sndr_db [dict get $result sndr_db] %.3f
        table::figure enob_bits [dict get $result enob_bits] %.3f
        if {$spectrum ne ""} {
            sndr::write_spectrum $spectrum [dict get $result spectrum_dbfs]
        }
    }
}
