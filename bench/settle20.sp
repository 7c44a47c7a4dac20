settle20: residue settling after full-scale steps at 20 MS/s
* ----------------------------------------------------------------------
* settle20.sp   Residue settling error at 20 MS/s
* ----------------------------------------------------------------------

.include timing_20m.sp
.include ../netlist/bootstrap_switch.sp
.include ../netlist/mdac_core.sp
.include settle_body.sp
.end
