# ----------------------------------------------------------------------
# weights.tcl   Test-mode weights against the simulated capacitors
# ----------------------------------------------------------------------
# Run by signoff as a command bench. Each unit's MIM instance is found by
# its nets in the netlist that this run simulates, and its drawn value is
# read from the loaded deck, because the kit draws MIM mismatch inside the
# instance and w and l in the text give only the nominal value.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root bench blocks.tcl]
source [file join $root measure weights.tcl]

table::main {
    weights::report [blocks::weights [blocks::start]]
}
