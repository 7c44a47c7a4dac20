power: supply power at 10 MS/s, references excluded
* ----------------------------------------------------------------------
* power.sp   Supply power of the converting stage
* ----------------------------------------------------------------------
* Averaged over five conversions of a full-scale 468.75 kHz sine after
* five warm-up conversions. The references, VCM, VCMI, the clocks and the
* input come from their own sources, so only the VDD pin counts.

.include timing_10m.sp
.param ext=0 tstart=1n tramp=0.5n
.param fin={3/(64*per)}

.include ../netlist/mdac_core.sp
.include ../netlist/subadc.sp
.include ../netlist/rumdac_stage.sp
.include stage_env.sp
.options klu

vsrcp   srcp 0 sin({vcm_v} 0.4 {fin} {tstart} 0 17)
vsrcn   srcn 0 sin({vcm_v} -0.4 {fin} {tstart} 0 17)

vrst    rst_n 0 pwl(0 0 10n 0 10.2n {vdd})
vten    test_en 0 0
vts0    test_sel0 0 0
vts1    test_sel1 0 0
vts2    test_sel2 0 0

.control
save vdd i(vdd)
tran 0.5n 1.002u 0 2n
meas tran vdd_v find v(vdd) at=1n
meas tran supply_a avg i(vdd) from=501n to=1001n
let power_mw = -supply_a * vdd_v * 1e3
echo "power_mw = $&power_mw"
.endc
.end
