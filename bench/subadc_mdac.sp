* ----------------------------------------------------------------------
* subadc_mdac.sp   MDAC sampling network beside the sub-ADC bench
* ----------------------------------------------------------------------
* The MDAC input is zero in the held conversion and ramps through zero in
* the next, as the comparator inputs ramp through their thresholds.
* CK2D stays low, so the DAC switches stay open and the outputs stay in
* reset. The comparators mirror the reference diode of the core's OTA,
* so the bias current goes in here.

iib     vdd ibias 10u
xdrvm   mp mn 0 0 subadc_drive vcm_v={vcm_v} th=0 slope={slope} ts={ts2} lead={lead} tail={tail}
xbsp    mp cks bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 vdd 0 bootstrap_switch
xbsn    mn cks bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 vdd 0 bootstrap_switch
xmdac   bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7
+ 0 0 0 0 0 0 0 vdd ck1 ck2 ck2d vrefp vrefn vcm vcmi ibias resp resn vdd 0 mdac_core
