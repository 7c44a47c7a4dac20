core: residue settling of the drawn MDAC core at 10 MS/s
* ----------------------------------------------------------------------
* core.sp   Residue settling error of the drawn core at 10 MS/s
* ----------------------------------------------------------------------
* The same circuit as settle. Under the drawn core's configuration the
* extracted netlist takes the place of mdac_core.

.include timing_10m.sp
.include ../netlist/bootstrap_switch.sp
.include ../netlist/mdac_core.sp
.include settle_body.sp
.end
