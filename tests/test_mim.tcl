# ----------------------------------------------------------------------
# test_mim.tcl   MIM units found by their nets
# ----------------------------------------------------------------------

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Schematic form, named instances
case mim_schematic {
    set units [mim::units [read_case mim_schematic.sp]]
    expr {[dict get $units p0 instances] eq "xcsp0"
          && [dict get $units n7 instances] eq "xcsn7"
          && [dict get $units fp instances] eq "xcfp0 xcfp1"
          && [dict get $units p3 coupling] == 0.0}
}

# Extracted form: renumbered, out of order, couplings in both node orders,
# the other side's plate and output counted against the unit
case mim_extracted {
    set units [mim::units [read_case mim_extracted.sp]]
    expr {[dict get $units p3 instances] eq "x7"
          && [dict get $units n3 instances] eq "x12"
          && [dict get $units fn instances] eq "x1 x19"
          && [near [dict get $units p3 coupling] 0.37e-15 1e-21]
          && [near [dict get $units n3 coupling] 0.35e-15 1e-21]
          && [near [dict get $units fp coupling] 1.0e-15 1e-21]
          && [dict get $units p0 coupling] == 0.0}
}

# A unit missing, one turned over, no core, a garbled value
refuses mim_missing_unit {
    mim::units [regsub -line {^x7 .*$} [read_case mim_extracted.sp] {}]
}
refuses mim_flipped_unit {
    mim::units [regsub -line {^x7 sump bp3} [read_case mim_extracted.sp] {x7 bp3 sump}]
}
refuses mim_no_core {
    mim::units ".subckt other a b\n.ends\n"
}
refuses mim_garbled_coupling {
    mim::units [regsub -line {^c3 .*$} [read_case mim_extracted.sp] {c3 bp3 sump 0.2x}]
}

# Scale suffixes
case mim_number {
    expr {[near [mim::number 0.42f] 0.42e-15 1e-22] && [near [mim::number 4.2e-16] 0.42e-15 1e-22]
          && [near [mim::number 1meg] 1e6 1e-6] && [near [mim::number 3m] 3e-3 1e-12]}
}
