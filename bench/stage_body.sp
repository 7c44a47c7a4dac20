* ----------------------------------------------------------------------
* stage_body.sp   Whole stage at sixteen DC inputs
* ----------------------------------------------------------------------
* The including deck supplies mdac_core (schematic or extracted) and the
* inputs a5 to a20, differential volts of conversions 5 to 20.

.include timing_10m.sp
.param ext=0 tstart=1n tramp=0.5n

.include ../netlist/subadc.sp
.include ../netlist/rumdac_stage.sp
.include stage_env.sp

.param tmove=60n
vsrcp   srcp 0 pwl(0 {vcm_v}
+ {tstart+4*per+tmove} {vcm_v} {tstart+4*per+tmove+1n} {vcm_v+a5/2}
+ {tstart+5*per+tmove} {vcm_v+a5/2} {tstart+5*per+tmove+1n} {vcm_v+a6/2}
+ {tstart+6*per+tmove} {vcm_v+a6/2} {tstart+6*per+tmove+1n} {vcm_v+a7/2}
+ {tstart+7*per+tmove} {vcm_v+a7/2} {tstart+7*per+tmove+1n} {vcm_v+a8/2}
+ {tstart+8*per+tmove} {vcm_v+a8/2} {tstart+8*per+tmove+1n} {vcm_v+a9/2}
+ {tstart+9*per+tmove} {vcm_v+a9/2} {tstart+9*per+tmove+1n} {vcm_v+a10/2}
+ {tstart+10*per+tmove} {vcm_v+a10/2} {tstart+10*per+tmove+1n} {vcm_v+a11/2}
+ {tstart+11*per+tmove} {vcm_v+a11/2} {tstart+11*per+tmove+1n} {vcm_v+a12/2}
+ {tstart+12*per+tmove} {vcm_v+a12/2} {tstart+12*per+tmove+1n} {vcm_v+a13/2}
+ {tstart+13*per+tmove} {vcm_v+a13/2} {tstart+13*per+tmove+1n} {vcm_v+a14/2}
+ {tstart+14*per+tmove} {vcm_v+a14/2} {tstart+14*per+tmove+1n} {vcm_v+a15/2}
+ {tstart+15*per+tmove} {vcm_v+a15/2} {tstart+15*per+tmove+1n} {vcm_v+a16/2}
+ {tstart+16*per+tmove} {vcm_v+a16/2} {tstart+16*per+tmove+1n} {vcm_v+a17/2}
+ {tstart+17*per+tmove} {vcm_v+a17/2} {tstart+17*per+tmove+1n} {vcm_v+a18/2}
+ {tstart+18*per+tmove} {vcm_v+a18/2} {tstart+18*per+tmove+1n} {vcm_v+a19/2}
+ {tstart+19*per+tmove} {vcm_v+a19/2} {tstart+19*per+tmove+1n} {vcm_v+a20/2})
vsrcn   srcn 0 pwl(0 {vcm_v}
+ {tstart+4*per+tmove} {vcm_v} {tstart+4*per+tmove+1n} {vcm_v-a5/2}
+ {tstart+5*per+tmove} {vcm_v-a5/2} {tstart+5*per+tmove+1n} {vcm_v-a6/2}
+ {tstart+6*per+tmove} {vcm_v-a6/2} {tstart+6*per+tmove+1n} {vcm_v-a7/2}
+ {tstart+7*per+tmove} {vcm_v-a7/2} {tstart+7*per+tmove+1n} {vcm_v-a8/2}
+ {tstart+8*per+tmove} {vcm_v-a8/2} {tstart+8*per+tmove+1n} {vcm_v-a9/2}
+ {tstart+9*per+tmove} {vcm_v-a9/2} {tstart+9*per+tmove+1n} {vcm_v-a10/2}
+ {tstart+10*per+tmove} {vcm_v-a10/2} {tstart+10*per+tmove+1n} {vcm_v-a11/2}
+ {tstart+11*per+tmove} {vcm_v-a11/2} {tstart+11*per+tmove+1n} {vcm_v-a12/2}
+ {tstart+12*per+tmove} {vcm_v-a12/2} {tstart+12*per+tmove+1n} {vcm_v-a13/2}
+ {tstart+13*per+tmove} {vcm_v-a13/2} {tstart+13*per+tmove+1n} {vcm_v-a14/2}
+ {tstart+14*per+tmove} {vcm_v-a14/2} {tstart+14*per+tmove+1n} {vcm_v-a15/2}
+ {tstart+15*per+tmove} {vcm_v-a15/2} {tstart+15*per+tmove+1n} {vcm_v-a16/2}
+ {tstart+16*per+tmove} {vcm_v-a16/2} {tstart+16*per+tmove+1n} {vcm_v-a17/2}
+ {tstart+17*per+tmove} {vcm_v-a17/2} {tstart+17*per+tmove+1n} {vcm_v-a18/2}
+ {tstart+18*per+tmove} {vcm_v-a18/2} {tstart+18*per+tmove+1n} {vcm_v-a19/2}
+ {tstart+19*per+tmove} {vcm_v-a19/2} {tstart+19*per+tmove+1n} {vcm_v-a20/2})

* Digital pins
vrst    rst_n 0 pwl(0 0 10n 0 10.2n {vdd})
vten    test_en 0 0
vts0    test_sel0 0 0
vts1    test_sel1 0 0
vts2    test_sel2 0 0

.control
save srcp srcn vinp vinn vresp vresn holdp holdn vrefp vrefn code0 code1 code2 vdd xdut.xmdac.ck1_b xdut.d0 xdut.d1 xdut.d2 xdut.d3 xdut.d4 xdut.d5 xdut.d6 xdut.d7 xdut.xbsp.pwell xdut.xbsn.pwell xdut.bp0 xdut.bp1 xdut.bp2 xdut.bp3 xdut.bp4 xdut.bp5 xdut.bp6 xdut.bp7 xdut.bn0 xdut.bn1 xdut.bn2 xdut.bn3 xdut.bn4 xdut.bn5 xdut.bn6 xdut.bn7

* 21 conversions of 100 ns from tstart = 1 ns
tran 0.5n 2.102u 0 2n

meas tran vdd_v find v(vdd) at=1n
let half = vdd_v / 2

* Residue rows and unit-bit edges
echo "vin vref code vres" > stage.dat
echo "conversion bit ck2d edge high_ck2d high_end" > dac_edges.dat
let kick = 0
let k = 5
while k lt 21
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
    echo "$&vin $&vref $&code $&vres" >> stage.dat

    * Unit bits from CK2 rise to CK2 fall: last crossing (-1 for none),
    * level at CK2D rise and level at the end of amplify
    let t_from = start + 48n
    let t_ck2d = start + 51.5n
    let t_fall = start + 97n
    let bit = 0
    while bit lt 8
        let d_edge = -1
        meas tran d_edge when v(xdut.d$&bit) = $&half cross=last from=$&t_from to=$&t_fall
        unlet level_ck2d level_end
        meas tran level_ck2d find v(xdut.d$&bit) at=$&t_ck2d
        meas tran level_end find v(xdut.d$&bit) at=$&t_end
        let high_ck2d = level_ck2d gt half
        let high_end = level_end gt half
        echo "$&k $&bit $&t_ck2d $&d_edge $&high_ck2d $&high_end" >> dac_edges.dat
        let bit = bit + 1
    end
    let k = k + 1
end
echo "vref_pins_v = $&vref"

* Input-switch junctions: p-well against each source and drain, over the
* sixteen measured conversions. The 0.5 ns supply ramp of this bench is
* not a use case, and the startup bench covers power-up.
let bias = -1
let junction = v(xdut.xbsp.pwell) - v(vinp)
unlet forward
meas tran forward max junction from=501n
let bias = max(bias, forward)
let junction = v(xdut.xbsn.pwell) - v(vinn)
unlet forward
meas tran forward max junction from=501n
let bias = max(bias, forward)
let junction = v(xdut.xbsp.pwell) - v(vdd)
unlet forward
meas tran forward max junction from=501n
let bias = max(bias, forward)
let junction = v(xdut.xbsn.pwell) - v(vdd)
unlet forward
meas tran forward max junction from=501n
let bias = max(bias, forward)
let unit = 0
while unit lt 8
    let junction = v(xdut.xbsp.pwell) - v(xdut.bp$&unit)
    unlet forward
    meas tran forward max junction from=501n
    let bias = max(bias, forward)
    let junction = v(xdut.xbsn.pwell) - v(xdut.bn$&unit)
    unlet forward
    meas tran forward max junction from=501n
    let bias = max(bias, forward)
    let unit = unit + 1
end
echo "junction_bias_v = $&bias"

let sample_kick_mv = kick * 1e3
echo "sample_kick_mv = $&sample_kick_mv"
.endc
