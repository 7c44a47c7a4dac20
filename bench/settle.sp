settle: residue settling after full-scale steps at 10 MS/s
* ----------------------------------------------------------------------
* settle.sp   Residue settling error at 10 MS/s
* ----------------------------------------------------------------------

.include timing_10m.sp
.include ../netlist/bootstrap_switch.sp
.include ../netlist/mdac_core.sp
.include settle_body.sp
.end
