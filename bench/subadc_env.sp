* ----------------------------------------------------------------------
* subadc_env.sp   Sub-ADC trip-point testbench circuit
* ----------------------------------------------------------------------
* Six comparators on the ladder, each with its own input through 50 ohm,
* beside the MDAC sampling network on an input of its own. Conversion 0
* warms up, conversion 1 holds every input at its threshold plus xdK, and
* conversion 2 ramps each input through its threshold plus xrK at the
* 4.9 MHz full-scale slope, crossing at the CK1 fall. The script alters
* the offset sources vofsKp and vofsKn between runs (xdK/2 until the ramp
* starts, xrK/2 after). The MDAC input is zero in conversion 1 and ramps
* through zero in conversion 2. CK2D stays low, so the DAC switches stay
* open and the outputs stay in reset. Nothing here amplifies, and the
* amplify phase was a fifth of the solver's work.

.param tstart=1n tedge=200p tramp=0.5n
.param vcm_v={vdd/2} vref_v=0.4 vcmi_v=1.1
.param slope=24.63e6 lead=20n tail=5n
.param ts2={tstart+2*per+t1f}
.param th0=-0.5 th1=-0.3 th2=-0.1 th3=0.1 th4=0.3 th5=0.5

* Supply, references, bias
vdd     vdd 0 pwl(0 0 {tramp} {vdd})
iib     vdd ibias 10u
vrp     vrp_s 0 pwl(0 0 {tramp} {vcm_v+vref_v})
rrp     vrp_s vrefp 25
crp     vrefp 0 10p
vrn     vrn_s 0 pwl(0 0 {tramp} {vcm_v-vref_v})
rrn     vrn_s vrefn 25
crn     vrefn 0 10p
vcm     vcm_s 0 pwl(0 0 {tramp} {vcm_v})
rcm     vcm_s vcm 25
ccm     vcm 0 10p
vcmi    vcmi_s 0 pwl(0 0 {tramp} {vcmi_v})
rcmi    vcmi_s vcmi 25
ccmi    vcmi 0 10p

* Clocks
vck1    ck1_s 0 pulse(0 {vdd} {tstart-tedge/2} {tedge} {tedge} {t1f-tedge} {per})
rck1    ck1_s ck1 50
vcks    cks_s 0 pulse(0 {vdd} {tstart-tedge/2} {tedge} {tedge} {tsf-tedge} {per})
rcks    cks_s cks 50
vck2    ck2_s 0 pulse(0 {vdd} {tstart+t2r-tedge/2} {tedge} {tedge} {t2f-t2r-tedge} {per})
rck2    ck2_s ck2 50
vck2d   ck2d_s 0 0
rck2d   ck2d_s ck2d 50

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

* MDAC sampling network with its own input
xdrvm   mp mn 0 0 subadc_drive vcm_v={vcm_v} th=0 slope={slope} ts={ts2} lead={lead} tail={tail}
xbsp    mp cks bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 vdd 0 bootstrap_switch
xbsn    mn cks bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 vdd 0 bootstrap_switch
xmdac   bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7
+ 0 0 0 0 0 0 0 vdd ck1 ck2 ck2d vrefp vrefn vcm vcmi ibias resp resn vdd 0 mdac_core
