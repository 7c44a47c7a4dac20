* ----------------------------------------------------------------------
* core_env.sp   MDAC core with input switches, supplies and clocks
* ----------------------------------------------------------------------
* The including deck sets the clock edges, tstart, tedge, ext and the
* levels vcm_v, vref_v and vcmi_v, and drives srcp, srcn and d0 to d7.

.include next_stage.sp

* ----------------------------------------------------------------------
* Supplies, references, bias
* ----------------------------------------------------------------------
* Steady from time zero, so each run starts from an operating point. A
* ramp from zero stalls the solver at reltol 1e-6 with VDD near 0.23 V.

vdd     vdd     0       {vdd}
iib     vdd     ibias   10u

vrp     vrp_s   0       {vcm_v+vref_v}
rrp     vrp_s   vrefp   25
crp     vrefp   0       10p
vrn     vrn_s   0       {vcm_v-vref_v}
rrn     vrn_s   vrefn   25
crn     vrefn   0       10p
vcm     vcm_s   0       {vcm_v}
rcm     vcm_s   vcm     25
ccm     vcm     0       10p
vcmi    vcmi_s  0       {vcmi_v}
rcmi    vcmi_s  vcmi    25
ccmi    vcmi    0       10p

* ----------------------------------------------------------------------
* Clocks through 50 ohm, 200 ps edges
* ----------------------------------------------------------------------

vck1    ck1_s   0       pulse(0 {vdd} {tstart-tedge/2} {tedge} {tedge} {t1f-tedge} {per+ext})
rck1    ck1_s   ck1     50
vcks    cks_s   0       pulse(0 {vdd} {tstart-tedge/2} {tedge} {tedge} {tsf-tedge} {per+ext})
rcks    cks_s   cks     50
vck2    ck2_s   0       pulse(0 {vdd} {tstart+t2r-tedge/2} {tedge} {tedge} {t2f+ext-t2r-tedge} {per+ext})
rck2    ck2_s   ck2     50
vck2d   ck2d_s  0       pulse(0 {vdd} {tstart+t2dr-tedge/2} {tedge} {tedge} {t2df+ext-t2dr-tedge} {per+ext})
rck2d   ck2d_s  ck2d    50

* Input through 50 ohm a side
rinp    srcp    vinp    50
rinn    srcn    vinn    50

* ----------------------------------------------------------------------
* Input switches, MDAC core, next-stage samplers
* ----------------------------------------------------------------------

xbsp    vinp cks bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 vdd 0 bootstrap_switch
xbsn    vinn cks bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 vdd 0 bootstrap_switch
xmdac   bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7
+ d0 d1 d2 d3 d4 d5 d6 d7 ck1 ck2 ck2d vrefp vrefn vcm vcmi ibias vresp vresn
+ vdd 0 mdac_core
xnsp    vresp ck2 holdp vdd 0 next_stage
xnsn    vresn ck2 holdn vdd 0 next_stage
