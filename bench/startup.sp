startup: stage from a 1 us supply ramp
* ----------------------------------------------------------------------
* startup.sp   Common mode after power-up
* ----------------------------------------------------------------------
* Supply, references and bias ramp over 1 us from zero. Clocks start at
* the end of the ramp, and the output common mode is read at the end of
* the fifth amplify phase. The worst input-switch junction bias through
* power-up is printed beside it.

.include timing_10m.sp
.param ext=0 tstart=1.001u tramp=1u

.include ../netlist/mdac_core.sp
.include ../netlist/subadc.sp
.include ../netlist/rumdac_stage.sp
.include stage_env.sp
.options klu

vsrcp   srcp 0 pwl(0 0 1u {vcm_v+0.2})
vsrcn   srcn 0 pwl(0 0 1u {vcm_v-0.2})

vrst    rst_n 0 pwl(0 0 1u 0 1.0002u {vdd})
vten    test_en 0 0
vts0    test_sel0 0 0
vts1    test_sel1 0 0
vts2    test_sel2 0 0

.control
save vresp vresn vcm vinp vinn vdd xdut.xbsp.pwell xdut.xbsn.pwell xdut.bp0 xdut.bp7 xdut.bn0 xdut.bn7
* The 1 us supply ramp needs no finer step than the conversions, so the
* largest step is 2 ns, as in the stage bench
tran 0.5n 1.502u 0 2n
let t_end = 1.001u + 4 * 100n + 96.8n
meas tran outp_v find v(vresp) at=$&t_end
meas tran outn_v find v(vresn) at=$&t_end
meas tran vcm_v find v(vcm) at=$&t_end
let cm_error_mv = abs((outp_v + outn_v) / 2 - vcm_v) * 1e3
echo "cm_error_mv = $&cm_error_mv"

* Input-switch junctions through power-up, units 0 and 7 of each side
let bias = vecmax(v(xdut.xbsp.pwell) - v(vinp))
let bias = max(bias, vecmax(v(xdut.xbsn.pwell) - v(vinn)))
let bias = max(bias, vecmax(v(xdut.xbsp.pwell) - v(xdut.bp0)))
let bias = max(bias, vecmax(v(xdut.xbsp.pwell) - v(xdut.bp7)))
let bias = max(bias, vecmax(v(xdut.xbsn.pwell) - v(xdut.bn0)))
let bias = max(bias, vecmax(v(xdut.xbsn.pwell) - v(xdut.bn7)))
echo "junction_bias_v = $&bias"
.endc
.end
