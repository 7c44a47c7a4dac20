typ: whole stage, 64 conversions of a 1.6 Vpp sine at 10 MS/s
* ----------------------------------------------------------------------
* typ.sp   Whole stage converting a full-scale sine
* ----------------------------------------------------------------------
* Vin is the source voltage, ahead of the 50 ohm, at the MDAC's buffered
* CK1 fall: the pins carry the switches' own kick at that instant.
* The residue is read on the outputs 0.2 ns before CK2 falls. The held
* sample differs from it by the bench sampler's own charge injection, which
* is printed apart as sample_kick_mv.
* A measure that fails leaves its vector unset, so the row arithmetic stops
* the run instead of reusing an old value.
* Three input cycles in 64 conversions (468.75 kHz), after five warm-up
* conversions. Each conversion writes one row of typ.dat for
* measure/residue.tcl.

.include timing_10m.sp
.param ext=0 tstart=1n tramp=0.5n
.param fin={3/(64*per)}

.include ../netlist/mdac_core.sp
.include ../netlist/subadc.sp
.include ../netlist/rumdac_stage.sp
.include stage_env.sp
.options klu

* Input, 0.8 V peak differential
vsrcp   srcp 0 sin({vcm_v} 0.4 {fin} {tstart} 0 17)
vsrcn   srcn 0 sin({vcm_v} -0.4 {fin} {tstart} 0 17)

* Digital pins
vrst    rst_n 0 pwl(0 0 10n 0 10.2n {vdd})
vten    test_en 0 0
vts0    test_sel0 0 0
vts1    test_sel1 0 0
vts2    test_sel2 0 0

.control
save srcp srcn vinp vinn vresp vresn holdp holdn vrefp vrefn code0 code1 code2 vdd xdut.xmdac.ck1_b

* 69 conversions of 100 ns from tstart = 1 ns
tran 0.5n 6.902u 0 2n

meas tran vdd_v find v(vdd) at=1n
let half = vdd_v / 2
echo "vin vref code vres" > typ.dat
let kick = 0
let k = 5
while k lt 69
    let start = 1n + k * 100n
    unlet t_sample vinp_v vinn_v vrefp_v vrefn_v c0 c1 c2 outp_v outn_v holdp_v holdn_v
    meas tran t_sample when v(xdut.xmdac.ck1_b) = $&half rise=1 td=$&start
    meas tran vinp_v find v(srcp) at=$&t_sample
    meas tran vinn_v find v(srcn) at=$&t_sample
    let t_end = start + 96.8n
    meas tran vrefp_v find v(vrefp) at=$&t_end
    meas tran vrefn_v find v(vrefn) at=$&t_end
    meas tran c0 find v(code0) at=$&t_end
    meas tran c1 find v(code1) at=$&t_end
    meas tran c2 find v(code2) at=$&t_end
    meas tran outp_v find v(vresp) at=$&t_end
    meas tran outn_v find v(vresn) at=$&t_end
    let t_held = start + 99n
    meas tran holdp_v find v(holdp) at=$&t_held
    meas tran holdn_v find v(holdn) at=$&t_held
    let vin = vinp_v - vinn_v
    let vref = vrefp_v - vrefn_v
    let code = (c0 gt half) + 2 * (c1 gt half) + 4 * (c2 gt half)
    let vres = outp_v - outn_v
    let kick = max(kick, abs(holdp_v - holdn_v - vres))
    echo "$&vin $&vref $&code $&vres" >> typ.dat
    let k = k + 1
end
let sample_kick_mv = kick * 1e3
echo "sample_kick_mv = $&sample_kick_mv"
.endc
.end
