# ----------------------------------------------------------------------
# test_readme.tcl   README size and repeated paragraphs
# ----------------------------------------------------------------------
# A broken edit once repeated one paragraph of the README about 15,000
# times. The README must stay small and hold each paragraph once.

proc paragraphs {text} {
    set found {}
    foreach block [split [regsub -all {\n[ \t]*\n} [string trim $text] "\x01"] "\x01"] {
        set block [string trim $block]
        if {[string length $block] >= 80} {
            lappend found $block
        }
    }
    return $found
}

case readme_size {
    expr {[file size [file join $::root README.md]] < 65536}
}

case readme_paragraphs_once {
    set channel [open [file join $::root README.md] r]
    set text [read $channel]
    close $channel
    set blocks [paragraphs $text]
    expr {[llength $blocks] > 5 && [llength [lsort -unique $blocks]] == [llength $blocks]}
}

case readme_repeat_found {
    set text "[string repeat x 90]\n\n[string repeat y 90]\n\n[string repeat x 90]\n"
    set blocks [paragraphs $text]
    expr {[llength $blocks] == 3 && [llength [lsort -unique $blocks]] == 2}
}
