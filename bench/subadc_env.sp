* ----------------------------------------------------------------------
* subadc_env.sp   Sub-ADC comparators on their trip-point inputs
* ----------------------------------------------------------------------
* Six comparators on the ladder, each with its own input through 50 ohm.
* After warm conversions (set by the including deck), one conversion holds
* every input at its threshold plus xdK, and the next ramps each input
* through its threshold plus xrK at the 4.9 MHz full-scale slope, crossing
* at the CK1 fall. The script alters the offset sources vofsKp and vofsKn
* between runs (xdK/2 until the ramp starts, xrK/2 after). References and
* clocks come from subadc_supplies.sp, and the bias from the MDAC or from
* subadc_bias.sp.

.param tstart=1n tedge=200p tramp=0.5n
.param vcm_v={vdd/2} vref_v=0.4 vcmi_v=1.1
.param slope=24.63e6 lead=20n tail=5n
.param ts2={tstart+(warm+1)*per+t1f}
.param th0=-0.5 th1=-0.3 th2=-0.1 th3=0.1 th4=0.3 th5=0.5
.options klu

vdd     vdd 0 pwl(0 0 {tramp} {vdd})

* Comparator inputs, one differential source each
.subckt subadc_drive inp inn ofsp ofsn vcm_v=0.9 th=0 slope=0 ts=0 lead=0 tail=0
vp  sp ofsp pwl(0 {vcm_v+th/2} {ts-lead} {vcm_v+th/2}
+ {ts-lead+0.1n} {vcm_v+(th-slope*lead)/2} {ts+tail} {vcm_v+(th+slope*tail)/2})
vn  sn ofsn pwl(0 {vcm_v-th/2} {ts-lead} {vcm_v-th/2}
+ {ts-lead+0.1n} {vcm_v-(th-slope*lead)/2} {ts+tail} {vcm_v-(th+slope*tail)/2})
rp  sp inp 50
rn  sn inn 50
.ends subadc_drive

xdrv0   ip0 in0 ofs0p ofs0n subadc_drive vcm_v={vcm_v} th={th0} slope={slope} ts={ts2} lead={lead} tail={tail}
xdrv1   ip1 in1 ofs1p ofs1n subadc_drive vcm_v={vcm_v} th={th1} slope={slope} ts={ts2} lead={lead} tail={tail}
xdrv2   ip2 in2 ofs2p ofs2n subadc_drive vcm_v={vcm_v} th={th2} slope={slope} ts={ts2} lead={lead} tail={tail}
xdrv3   ip3 in3 ofs3p ofs3n subadc_drive vcm_v={vcm_v} th={th3} slope={slope} ts={ts2} lead={lead} tail={tail}
xdrv4   ip4 in4 ofs4p ofs4n subadc_drive vcm_v={vcm_v} th={th4} slope={slope} ts={ts2} lead={lead} tail={tail}
xdrv5   ip5 in5 ofs5p ofs5n subadc_drive vcm_v={vcm_v} th={th5} slope={slope} ts={ts2} lead={lead} tail={tail}

* Offsets, set by the script
vofs0p  ofs0p 0 pwl(0 0 {ts2-lead} 0 {ts2-lead+0.1n} 0)
vofs0n  ofs0n 0 pwl(0 0 {ts2-lead} 0 {ts2-lead+0.1n} 0)
vofs1p  ofs1p 0 pwl(0 0 {ts2-lead} 0 {ts2-lead+0.1n} 0)
vofs1n  ofs1n 0 pwl(0 0 {ts2-lead} 0 {ts2-lead+0.1n} 0)
vofs2p  ofs2p 0 pwl(0 0 {ts2-lead} 0 {ts2-lead+0.1n} 0)
vofs2n  ofs2n 0 pwl(0 0 {ts2-lead} 0 {ts2-lead+0.1n} 0)
vofs3p  ofs3p 0 pwl(0 0 {ts2-lead} 0 {ts2-lead+0.1n} 0)
vofs3n  ofs3n 0 pwl(0 0 {ts2-lead} 0 {ts2-lead+0.1n} 0)
vofs4p  ofs4p 0 pwl(0 0 {ts2-lead} 0 {ts2-lead+0.1n} 0)
vofs4n  ofs4n 0 pwl(0 0 {ts2-lead} 0 {ts2-lead+0.1n} 0)
vofs5p  ofs5p 0 pwl(0 0 {ts2-lead} 0 {ts2-lead+0.1n} 0)
vofs5n  ofs5n 0 pwl(0 0 {ts2-lead} 0 {ts2-lead+0.1n} 0)

* Ladder and comparators, as in the sub-ADC
xlad    vrefp vrefn tp250 tp150 tp50 tm50 tm150 tm250 0 ladder
xc0     ip0 in0 tm250 tp250 vcmi ck1 cks ck2 ibias o0 vdd 0 comparator
xc1     ip1 in1 tm150 tp150 vcmi ck1 cks ck2 ibias o1 vdd 0 comparator
xc2     ip2 in2 tm50  tp50  vcmi ck1 cks ck2 ibias o2 vdd 0 comparator
xc3     ip3 in3 tp50  tm50  vcmi ck1 cks ck2 ibias o3 vdd 0 comparator
xc4     ip4 in4 tp150 tm150 vcmi ck1 cks ck2 ibias o4 vdd 0 comparator
xc5     ip5 in5 tp250 tm250 vcmi ck1 cks ck2 ibias o5 vdd 0 comparator
