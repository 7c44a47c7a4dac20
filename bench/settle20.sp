settle20: residue settling after full-scale steps at 20 MS/s
* ----------------------------------------------------------------------
* settle20.sp   Residue settling error at 20 MS/s
* ----------------------------------------------------------------------

.include timing_20m.sp
.include ../netlist/bootstrap_switch.sp
.include ../netlist/mdac_core.sp
.include settle_body.sp

* Four warm-up conversions left the figures of a run at ss as five did,
* and two did not
.param warm=4
.end
