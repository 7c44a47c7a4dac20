* ----------------------------------------------------------------------
* settle_body.sp   Full-scale residue steps against a 1 us amplify phase
* ----------------------------------------------------------------------
* Included after a timing file and the netlists of the input switch and
* the core. The MDAC core runs with its input switches and the 200 fF
* next-stage load. The sub-ADC and the controller do nothing
* during amplify, so the unit bits come from the bench as levels, chosen
* from the input as the controller would and settled from CK2 rise.
* Conversions 0 to 4 warm up at mid-scale, then 5, 6 and 7 take -FS, +FS
* and -FS, so the residue steps from reset to each end of its range. A
* deck can set fewer warm-up conversions (warm, after the include), and
* the figures keep the names of conversions 5 to 7. The
* reference run keeps every edge but stretches CK2 and CK2D to 1 us high.
* Times are found on the clock pins, so the body serves every rate.

* The held samples need this tolerance, because the next-stage switch's
* charge moves them by 0.25 mV between runs at 1e-4. It stays on an
* .options line, since `reset` drops an `option` given in the control block.
.options reltol=1e-5 klu

.param use_ref=0 ext_ref={1u-(t2df-t2dr)} ext={use_ref*ext_ref}
.param tstart=1n tedge=200p
.param vcm_v={vdd/2} vref_v=0.4 vcmi_v=1.1

* Differential input of each conversion
.param full=0.79
.param a0=0 a5={-full} a6={full} a7={-full}
.param warm=5

.include core_env.sp

* ----------------------------------------------------------------------
* Input through 50 ohm a side
* ----------------------------------------------------------------------
* Each step is a 1 ns ramp from CK2D fall, ahead of the next CK1 rise, so
* both runs track it for the same time.

.param tm5={tstart+warm*(per+ext)-1n} tm6={tm5+per+ext} tm7={tm6+per+ext}
vsrcp   srcp    0       pwl(0 {vcm_v+a0/2}
+ {tm5-1n} {vcm_v+a0/2} {tm5} {vcm_v+a5/2}
+ {tm6-1n} {vcm_v+a5/2} {tm6} {vcm_v+a6/2}
+ {tm7-1n} {vcm_v+a6/2} {tm7} {vcm_v+a7/2})
vsrcn   srcn    0       pwl(0 {vcm_v-a0/2}
+ {tm5-1n} {vcm_v-a0/2} {tm5} {vcm_v-a5/2}
+ {tm6-1n} {vcm_v-a5/2} {tm6} {vcm_v-a6/2}
+ {tm7-1n} {vcm_v-a6/2} {tm7} {vcm_v-a7/2})

* ----------------------------------------------------------------------
* Unit bits
* ----------------------------------------------------------------------
* Unit 0 is low, unit 7 high, and unit i follows the comparator at
* threshold thi. Each level moves at CK2 rise through 2 kohm, about a
* standard cell's drive, and has settled 3 ns before CK2D rises.

.subckt settle_unit d th=0 high=1.8 tedge=0 td5=0 td6=0 td7=0 a0=0 a5=0 a6=0 a7=0
vlevel  level   0       pwl(0 {high*(a0>th)}
+ {td5} {high*(a0>th)} {td5+tedge} {high*(a5>th)}
+ {td6} {high*(a5>th)} {td6+tedge} {high*(a6>th)}
+ {td7} {high*(a6>th)} {td7+tedge} {high*(a7>th)})
rdrive  level   d       2k
.ends settle_unit

.param td5={tstart+warm*(per+ext)+t2r-tedge/2} td6={td5+per+ext} td7={td6+per+ext}
.param th1=-0.5 th2=-0.3 th3=-0.1 th4=0.1 th5=0.3 th6=0.5

xunit0  d0 settle_unit th=1     high={vdd} tedge={tedge} td5={td5} td6={td6} td7={td7} a0={a0} a5={a5} a6={a6} a7={a7}
xunit1  d1 settle_unit th={th1} high={vdd} tedge={tedge} td5={td5} td6={td6} td7={td7} a0={a0} a5={a5} a6={a6} a7={a7}
xunit2  d2 settle_unit th={th2} high={vdd} tedge={tedge} td5={td5} td6={td6} td7={td7} a0={a0} a5={a5} a6={a6} a7={a7}
xunit3  d3 settle_unit th={th3} high={vdd} tedge={tedge} td5={td5} td6={td6} td7={td7} a0={a0} a5={a5} a6={a6} a7={a7}
xunit4  d4 settle_unit th={th4} high={vdd} tedge={tedge} td5={td5} td6={td6} td7={td7} a0={a0} a5={a5} a6={a6} a7={a7}
xunit5  d5 settle_unit th={th5} high={vdd} tedge={tedge} td5={td5} td6={td6} td7={td7} a0={a0} a5={a5} a6={a6} a7={a7}
xunit6  d6 settle_unit th={th6} high={vdd} tedge={tedge} td5={td5} td6={td6} td7={td7} a0={a0} a5={a5} a6={a6} a7={a7}
xunit7  d7 settle_unit th=-1    high={vdd} tedge={tedge} td5={td5} td6={td6} td7={td7} a0={a0} a5={a5} a6={a6} a7={a7}

* Stop time and warm-up count, read from the operating point
vstop   stop    0       {tstart+(warm+3)*(per+ext)+2n}
rstop   stop    0       1k
vwarm   warm    0       {warm}
rwarm   warm    0       1k

* ----------------------------------------------------------------------
* Normal run, then the reference run
* ----------------------------------------------------------------------
* error_mv compares the held samples of the two runs. error_early_mv
* and error_late_mv compare the outputs 5 ns and 0.2 ns before CK2 falls
* with the reference's outputs 0.2 ns before its own CK2 fall.
* sample_kick_mv is the held sample less the output 0.2 ns before CK2
* falls, the worst of both runs. heldK_mv is the normal run's held sample
* of conversion K. A measure that fails leaves its vector
* unset, so the arithmetic below stops the run instead of reusing a value.

.control
let held = vector(3)
let normal = vector(3)
let early = vector(3)
let late = vector(3)
let kick = 0
let run = 0
while run lt 2
    if run = 1
        alterparam use_ref=1
        reset
    end
    save vresp vresn holdp holdn ck2 vdd stop warm
    op
    let t_stop = v(stop)
    let warm_v = v(warm)
    set first = "$&warm_v"
    tran 0.2n $&t_stop 0 2n
    wrdata settle_wave$&run v(vresp)-v(vresn) v(holdp)-v(holdn) v(ck2)
    unlet vdd_v
    meas tran vdd_v find v(vdd) at=0.9n
    let half = vdd_v / 2
    let k = $first
    while k lt $first + 3
        let n = k + 1
        unlet t_fall ep en lp ln hp hn
        meas tran t_fall when v(ck2) = $&half fall=$&n
        let t_early = t_fall - 5n
        let t_late = t_fall - 0.2n
        let t_held = t_fall + 1.5n
        meas tran ep find v(vresp) at=$&t_early
        meas tran en find v(vresn) at=$&t_early
        meas tran lp find v(vresp) at=$&t_late
        meas tran ln find v(vresn) at=$&t_late
        meas tran hp find v(holdp) at=$&t_held
        meas tran hn find v(holdn) at=$&t_held
        let out_early = ep - en
        let out_late = lp - ln
        let out_held = hp - hn
        let kick = max(kick, abs(out_held - out_late))
        let i = k - $first
        if run = 0
            let held[i] = out_held
            let normal[i] = out_held
            let early[i] = out_early
            let late[i] = out_late
        else
            let held[i] = abs(held[i] - out_held)
            let early[i] = abs(early[i] - out_late)
            let late[i] = abs(late[i] - out_late)
        end
        let k = k + 1
    end
    let run = run + 1
end

let error_mv = vecmax(held) * 1e3
let error_early_mv = vecmax(early) * 1e3
let error_late_mv = vecmax(late) * 1e3
let sample_kick_mv = kick * 1e3
echo "error_mv = $&error_mv"
echo "error_early_mv = $&error_early_mv"
echo "error_late_mv = $&error_late_mv"
echo "sample_kick_mv = $&sample_kick_mv"
let held5_mv = normal[0] * 1e3
let held6_mv = normal[1] * 1e3
let held7_mv = normal[2] * 1e3
echo "held5_mv = $&held5_mv"
echo "held6_mv = $&held6_mv"
echo "held7_mv = $&held7_mv"
.endc
