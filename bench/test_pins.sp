* ----------------------------------------------------------------------
* test_pins.sp   Input and pins of a test-mode weight run
* ----------------------------------------------------------------------
* The input is held at +100 mV differential, so both residues lie near
* +-0.4 V. rst_n is released in conversion 0, which therefore runs in
* phase b, and odd conversions are phase a. Unit s is read in conversions
* 7+2s (a) and 8+2s (b); test_sel moves 5 ns into CK1 of conversion 7+2s,
* while every DAC switch is open.

vsrcp   srcp 0 {vcm_v+0.05}
vsrcn   srcn 0 {vcm_v-0.05}

vrst    rst_n 0 pwl(0 0 10n 0 10.2n {vdd})
vten    test_en 0 {vdd}
vts0    test_sel0 0 pwl(0 0 {tstart+9*per+5n} 0 {tstart+9*per+5.2n} {vdd} {tstart+11*per+5n} {vdd} {tstart+11*per+5.2n} 0 {tstart+13*per+5n} 0 {tstart+13*per+5.2n} {vdd} {tstart+15*per+5n} {vdd} {tstart+15*per+5.2n} 0 {tstart+17*per+5n} 0 {tstart+17*per+5.2n} {vdd} {tstart+19*per+5n} {vdd} {tstart+19*per+5.2n} 0 {tstart+21*per+5n} 0 {tstart+21*per+5.2n} {vdd})
vts1    test_sel1 0 pwl(0 0 {tstart+11*per+5n} 0 {tstart+11*per+5.2n} {vdd} {tstart+15*per+5n} {vdd} {tstart+15*per+5.2n} 0 {tstart+19*per+5n} 0 {tstart+19*per+5.2n} {vdd})
vts2    test_sel2 0 pwl(0 0 {tstart+15*per+5n} 0 {tstart+15*per+5.2n} {vdd})
