* ----------------------------------------------------------------------
* calib_env.sp   Test-mode weight circuit without the sub-ADC
* ----------------------------------------------------------------------
* The stage's input switches, core and controller with the next-stage
* samplers. In test mode the controller ignores the comparators, so the
* sub-ADC is left out and the thermometer inputs are held low. Its ladder
* current no longer drops the reference pins, which scales every weight
* alike, and the model takes Vref from these pins. The tolerance is the
* default: at tt this circuit gave every unit's weight fraction within
* 0.02 % of the whole stage's at 1e-4. The including deck sets first, the
* odd conversion in which unit 0 is read.

.include timing_10m.sp
.param ext=0 tstart=1n tedge=200p
.param vcm_v={vdd/2} vref_v=0.4 vcmi_v=1.1

.include core_env.sp

rt0     t0      0       1k
rt1     t1      0       1k
rt2     t2      0       1k
rt3     t3      0       1k
rt4     t4      0       1k
rt5     t5      0       1k
xctl    ck1 rst_n t0 t1 t2 t3 t4 t5 test_en test_sel0 test_sel1 test_sel2
+ d0 d1 d2 d3 d4 d5 d6 d7 code0 code1 code2 phase vdd 0 controller

* ----------------------------------------------------------------------
* Input and test pins
* ----------------------------------------------------------------------
* The input is held at +100 mV differential, so both residues lie near
* +-0.4 V. rst_n is released in conversion 0, which therefore runs in
* phase b, and odd conversions are phase a. Unit s is read in conversions
* first+2s (a) and first+1+2s (b). test_sel moves 5 ns into CK1 of
* conversion first+2s, while every DAC switch is open.

vsrcp   srcp 0 {vcm_v+0.05}
vsrcn   srcn 0 {vcm_v-0.05}

vrst    rst_n 0 pwl(0 0 10n 0 10.2n {vdd})
vten    test_en 0 {vdd}
vts0    test_sel0 0 pwl(0 0 {tstart+(first+2)*per+5n} 0 {tstart+(first+2)*per+5.2n} {vdd} {tstart+(first+4)*per+5n} {vdd}
+ {tstart+(first+4)*per+5.2n} 0 {tstart+(first+6)*per+5n} 0 {tstart+(first+6)*per+5.2n} {vdd} {tstart+(first+8)*per+5n} {vdd}
+ {tstart+(first+8)*per+5.2n} 0 {tstart+(first+10)*per+5n} 0 {tstart+(first+10)*per+5.2n} {vdd} {tstart+(first+12)*per+5n} {vdd}
+ {tstart+(first+12)*per+5.2n} 0 {tstart+(first+14)*per+5n} 0 {tstart+(first+14)*per+5.2n} {vdd})
vts1    test_sel1 0 pwl(0 0 {tstart+(first+4)*per+5n} 0 {tstart+(first+4)*per+5.2n} {vdd} {tstart+(first+8)*per+5n} {vdd}
+ {tstart+(first+8)*per+5.2n} 0 {tstart+(first+12)*per+5n} 0 {tstart+(first+12)*per+5.2n} {vdd})
vts2    test_sel2 0 pwl(0 0 {tstart+(first+8)*per+5n} 0 {tstart+(first+8)*per+5.2n} {vdd})
