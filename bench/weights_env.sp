* ----------------------------------------------------------------------
* weights_env.sp   Test-mode weight circuit around the stage
* ----------------------------------------------------------------------

.include timing_10m.sp
.param ext=0 tstart=1n tramp=0.5n
.options reltol=1e-4

.include ../netlist/subadc.sp
.include ../netlist/rumdac_stage.sp
.include stage_env.sp

.include test_pins.sp
