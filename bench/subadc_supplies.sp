* ----------------------------------------------------------------------
* subadc_supplies.sp   References and clocks of the sub-ADC bench
* ----------------------------------------------------------------------

* References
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
