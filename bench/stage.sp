stage: whole stage, 16 conversions across full scale
* ----------------------------------------------------------------------
* stage.sp   Residue, switch junctions and DAC timing across full scale
* ----------------------------------------------------------------------
* Sixteen DC inputs after five warm-up conversions at mid-scale. The input
* moves 60 ns into the amplify phase before each conversion. 0.101 V lies
* 1 mV above a threshold, so the slowest decision reaches the DAC there.
* Vin is the source voltage, ahead of the 50 ohm, at the MDAC's buffered
* CK1 fall: the pins carry the switches' own kick at that instant.
* The residue is read on the outputs 0.2 ns before CK2 falls. The held
* sample differs from it by the bench sampler's own charge injection, which
* is printed apart as sample_kick_mv.
* A measure that fails leaves its vector unset, so the row arithmetic stops
* the run instead of reusing an old value.

.include ../netlist/mdac_core.sp

* Input steps, differential volts a conversion from conversion 5
.param a5=-0.79 a6=-0.70 a7=-0.55 a8=-0.42 a9=-0.25 a10=-0.15 a11=-0.05 a12=0.0
.param a13=0.05 a14=0.101 a15=0.18 a16=0.25 a17=0.42 a18=0.55 a19=0.70 a20=0.79

.include stage_body.sp
.options klu
.end
