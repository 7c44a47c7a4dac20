# ----------------------------------------------------------------------
# test_sndr.tcl   SNDR of a coherent sine record
# ----------------------------------------------------------------------

# Record of count samples: tones as {bin amplitude} sines, plus offset
proc sine_record {count list {offset 0.0}} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set value $offset
        foreach {bin amplitude} $list {
            set value [expr {$value + $amplitude * sin(2 * $pi * $bin * $n / $count)}]
        }
        lappend samples $value
    }
    return $samples
}

case sndr_quantised_sine {
    # 10-bit codes of a sine 0.5 LSB below full scale: 6.02 x 10 + 1.76 dB
    set pi [expr {acos(-1)}]
    set codes {}
    for {set n 0} {$n < 4096} {incr n} {
        lappend codes [expr {floor(511.5 * sin(2 * $pi * 67 * $n / 4096) + 512)}]
    }
    near [sndr::sndr_db $codes 67] 61.96 0.5
}

case sndr_second_harmonic {
    # A harmonic of 1/100 of the signal is 40 dB, not 20 or 80
    near [sndr::sndr_db [sine_record 256 {67 1.0  134 0.01}] 67] 40.0 1e-6
}

case sndr_folded_harmonic {
    # 2 x 101 = 202 folds to bin 54 of 256
    near [sndr::sndr_db [sine_record 256 {101 1.0  202 0.01}] 101] 40.0 1e-6
}

case sndr_sums_noise_either_order {
    # Spurs of 1/100 and 3/1000 add: -10 log10(1.09e-4) = 39.626 dB
    set first [sndr::sndr_db [sine_record 256 {67 1.0  13 0.01  41 0.003}] 67]
    set second [sndr::sndr_db [sine_record 256 {67 1.0  13 0.003  41 0.01}] 67]
    expr {[near $first 39.626 1e-3] && [near $second 39.626 1e-3]}
}

case sndr_ignores_offset {
    near [sndr::sndr_db [sine_record 256 {67 1.0  134 0.01} 300.0] 67] 40.0 1e-6
}

case sndr_nyquist_bin {
    # 0.01 cos(pi n) has a mean square of 1e-4, twice that of a sine
    set samples {}
    set n 0
    foreach value [sine_record 256 {67 1.0}] {
        lappend samples [expr {$value + ($n % 2 ? -0.01 : 0.01)}]
        incr n
    }
    near [sndr::sndr_db $samples 67] [expr {10.0 * log10(0.5 / 1e-4)}] 1e-6
}

case sndr_signal_bin_is_cycles {
    expr {[sndr::sndr_db [sine_record 256 {67 1.0  13 0.01}] 13] < -39.0}
}

case sndr_spectrum_dbfs {
    # Half of full scale is -6.02 dBFS, a 1/100 harmonic 40 dB under that
    set levels [sndr::spectrum_dbfs [sine_record 256 {67 256.0  134 2.56}] 512]
    expr {[llength $levels] == 129 && [near [lindex $levels 67] -6.0206 1e-4]
          && [near [lindex $levels 122] -46.0206 1e-4] && [lindex $levels 5] < -200.0}
}

refuses sndr_cycles_at_nyquist {
    sndr::sndr_db [sine_record 256 {67 1.0}] 128
}

refuses sndr_cycles_not_whole {
    sndr::sndr_db [sine_record 256 {67 1.0}] 67.5
}

refuses sndr_too_few_samples {
    sndr::sndr_db [sine_record 8 {3 1.0}] 3
}

refuses sndr_sample_not_number {
    sndr::sndr_db [lreplace [sine_record 256 {67 1.0}] 9 9 nan?] 67
}

refuses sndr_sample_not_finite {
    sndr::sndr_db [lreplace [sine_record 256 {67 1.0}] 9 9 Inf] 67
}

refuses sndr_full_scale_zero {
    sndr::spectrum_dbfs [sine_record 256 {67 1.0}] 0
}

refuses sndr_missing_file {
    table::read [file join $cases no_such_sine.dat] code
}

refuses sndr_garbled_table {
    table::read [file join $cases sine_garbled.dat] code
}

case sndr_script_fails_on_garbled_table {
    catch {exec [info nameofexecutable] [file join $root measure sndr.tcl] [file join $cases sine_garbled.dat] 67 code 512} message options
    expr {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS" && [lindex [dict get $options -errorcode] 2] == 1}
}

case sndr_script_figures {
    set lines {}
    set n 0
    foreach value [sine_record 256 {67 256.0  134 2.56}] {
        lappend lines [format "%d %.12g" $n $value]
        incr n
    }
    set path [write_table sndr_script.dat "index code" $lines]
    set spectrum [file join [file dirname $path] sndr_spectrum.dat]
    file delete $spectrum
    set output [exec [info nameofexecutable] [file join $root measure sndr.tcl] $path 67 code 512 $spectrum]
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    set bins [table::read $spectrum {bin dbfs}]
    expr {[dict get $figures samples] == 256 && [near [dict get $figures sndr_db] 40.0 1e-3]
          && [near [dict get $figures signal_dbfs] -6.021 1e-3] && [llength $bins] == 129
          && [near [dict get [lindex $bins 67] dbfs] -6.021 1e-3]}
}

case sndr_analyse_agrees {
    # A -6.02 dBFS tone and a spur 40 dB under it: 6.35 bits
    set samples [sine_record 256 {67 256.0  134 2.56}]
    set result [sndr::analyse $samples 67]
    expr {[near [dict get $result sndr_db] 40.0 1e-6] && [near [dict get $result signal_dbfs] -6.0206 1e-4]
          && [near [dict get $result enob_bits] [expr {38.24 / 6.02}] 1e-6]
          && [dict get $result spectrum_dbfs] eq [sndr::spectrum_dbfs $samples 512]}
}

refuses sndr_analyse_cycles_too_many {
    sndr::analyse [sine_record 256 {67 1.0}] 200
}
