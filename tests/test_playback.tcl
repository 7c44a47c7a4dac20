# ----------------------------------------------------------------------
# test_playback.tcl   Recorded bias played back as a PWL source
# ----------------------------------------------------------------------

source [file join $root measure playback.tcl]

case playback_thin_line {
    # Points on one straight line leave its two ends
    set times {0 1 2 3 4 5}
    set values {0.0 0.1 0.2 0.3 0.4 0.5}
    expr {[playback::thin $times $values 1e-6] eq {0 5}}
}

case playback_thin_kink {
    # A kink at point 3 is kept, and so is a step larger than the tolerance
    set kink [playback::thin {0 1 2 3 4 5} {0.0 0.0 0.0 0.0 1.0 2.0} 1e-3]
    set small [playback::thin {0 1 2} {0.0 0.0005 0.0} 1e-3]
    set large [playback::thin {0 1 2} {0.0 0.002 0.0} 1e-3]
    expr {$kink eq {0 3 5} && $small eq {0 2} && $large eq {0 1 2}}
}

case playback_skip {
    # Played from 1.5 ns, between the points at 1 and 2 ns
    set lines [playback::source [file join $cases bias_recorded.txt] ibias 1e-6 1.5e-9]
    set values [string map {( " " ) " "} [join [lrange $lines 1 end] " "]]
    set values [lsearch -all -inline -not $values +]
    expr {[lindex $lines 0] eq "vplay_ibias ibias 0 pwl(" && [lindex $values 0] == 0.0
          && [near [lindex $values 1] 0.75 1e-9] && [near [lindex $values end-1] 2.5e-9 1e-18]
          && [near [lindex $values end] 0.7 1e-9]}
}

refuses playback_missing {
    playback::source [file join $cases bias_absent.txt] ibias 1e-4 0
}

refuses playback_garbled {
    playback::source [file join $cases bias_garbled.txt] ibias 1e-4 0
}

refuses playback_backwards {
    playback::source [file join $cases bias_backwards.txt] ibias 1e-4 0
}

refuses playback_skip_past_end {
    playback::source [file join $cases bias_recorded.txt] ibias 1e-4 10e-9
}
