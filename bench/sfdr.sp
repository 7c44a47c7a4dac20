sfdr: held-sample SFDR at 4.9 MHz, 1.6 Vpp
* ----------------------------------------------------------------------
* sfdr.sp   Held samples of a 4.9 MHz full-scale sine
* ----------------------------------------------------------------------
* The held sample is the summing-node charge frozen at CK1 fall. The node
* floats until the next CK1 rise, so its charge is read twice in each
* conversion: 0.4 ns after CK1 falls, while the units still track, and
* 0.2 ns before CK2 falls. The units and Cf are counted from their plate
* voltages, and measure/sfdr.tcl finds the rest of the node's capacitance
* (OTA input, switches, wires) from the balance between the two reads.
* The residue referred back through the code and the reference-pin
* difference is written beside it. It carries the OTA's virtual-ground
* error as well, so the two differ by several dB.
* The comparator outputs drive the unit bits directly, which is the
* controller's normal-mode map without its gates. On the schematic core,
* at reltol 3e-4, the whole stage gives the same figure within 0.4 dB at
* tt and ss_cold.

.include timing_10m.sp
.param tstart=1n tramp=0.5n tedge=200p
.param fin={49/(100*per)}
.param vcm_v={vdd/2} vref_v=0.4 vcmi_v=1.1

.include ../netlist/mdac_core.sp
.include ../netlist/subadc.sp
.include next_stage.sp

* On the drawn core 1e-3 reads 0.9 dB above 1e-4 at tt, and 3e-4 takes
* over 12 CPU minutes. The tolerance must stay on this line, because reset
* drops options given in the control block. KLU takes the same steps as
* the default solver and factors the matrix in half the time.
.options reltol=1e-3 klu

* ----------------------------------------------------------------------
* Supplies, references and clocks
* ----------------------------------------------------------------------

vdd     vdd     0  pwl(0 0 {tramp} {vdd})
iib     vdd     ibias  10u

vrp     vrp_s   0  pwl(0 0 {tramp} {vcm_v+vref_v})
rrp     vrp_s   vrefp  25
crp     vrefp   0  10p
vrn     vrn_s   0  pwl(0 0 {tramp} {vcm_v-vref_v})
rrn     vrn_s   vrefn  25
crn     vrefn   0  10p
vcm     vcm_s   0  pwl(0 0 {tramp} {vcm_v})
rcm     vcm_s   vcm  25
ccm     vcm     0  10p
vcmi    vcmi_s  0  pwl(0 0 {tramp} {vcmi_v})
rcmi    vcmi_s  vcmi  25
ccmi    vcmi    0  10p

vck1    ck1_s   0  pulse(0 {vdd} {tstart-tedge/2} {tedge} {tedge} {t1f-tedge} {per})
rck1    ck1_s   ck1  50
vcks    cks_s   0  pulse(0 {vdd} {tstart-tedge/2} {tedge} {tedge} {tsf-tedge} {per})
rcks    cks_s   cks  50
vck2    ck2_s   0  pulse(0 {vdd} {tstart+t2r-tedge/2} {tedge} {tedge} {t2f-t2r-tedge} {per})
rck2    ck2_s   ck2  50
vck2d   ck2d_s  0  pulse(0 {vdd} {tstart+t2dr-tedge/2} {tedge} {tedge} {t2df-t2dr-tedge} {per})
rck2d   ck2d_s  ck2d  50

* ----------------------------------------------------------------------
* Input, sampling network and loads
* ----------------------------------------------------------------------

* 49 cycles in 100 conversions
vsrcp   srcp    0  sin({vcm_v} 0.4 {fin} {tstart} 0 11)
vsrcn   srcn    0  sin({vcm_v} -0.4 {fin} {tstart} 0 11)
rinp    srcp    vinp  50
rinn    srcn    vinn  50

xbsp    vinp cks bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 vdd 0 bootstrap_switch
xbsn    vinn cks bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 vdd 0 bootstrap_switch

xmdac   bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7
+ 0 t0 t1 t2 t3 t4 t5 vdd ck1 ck2 ck2d vrefp vrefn vcm vcmi ibias vresp vresn
+ vdd 0 mdac_core

xsub    vinp vinn vrefp vrefn vcmi ck1 cks ck2 ibias t0 t1 t2 t3 t4 t5 vdd 0
+ subadc

xnsp    vresp ck2 holdp vdd 0 next_stage
xnsn    vresn ck2 holdn vdd 0 next_stage

* ----------------------------------------------------------------------
* Held samples
* ----------------------------------------------------------------------

.control
save ck1 ck2 vdd vresp vresn vrefp vrefn t0 t1 t2 t3 t4 t5
save bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7
save xmdac.sump xmdac.sumn xmdac.cfop xmdac.cfon

* 3 warm-up conversions, then 100 samples
tran 0.5n 10.302u 0 5n

meas tran vdd_v find v(vdd) at=0.9n
let half = vdd_v / 2

* Differential charge over 8 Cu
* known counts the units and Cf. measure/sfdr.tcl scales node by the
* node's own capacitance in units.
let plates_p = v(bp0) + v(bp1) + v(bp2) + v(bp3) + v(bp4) + v(bp5) + v(bp6) + v(bp7)
let plates_n = v(bn0) + v(bn1) + v(bn2) + v(bn3) + v(bn4) + v(bn5) + v(bn6) + v(bn7)
let node_d = v(xmdac.sump) - v(xmdac.sumn)
let plate_d = v(xmdac.cfop) - v(xmdac.cfon)
let known = (plates_p - plates_n) / 8 - node_d - (node_d - plate_d) / 4
let node = -node_d / 8

* Residue referred to the input
let code = (v(t0) gt half) + (v(t1) gt half) + (v(t2) gt half)
let code = code + (v(t3) gt half) + (v(t4) gt half) + (v(t5) gt half)
let residue = (v(vresp) - v(vresn) + (code - 3) * (v(vrefp) - v(vrefn))) / 4

echo "residue known_a node_a known_b node_b" > sfdr.dat
let k = 3
while k lt 103
    let start = 1n + k * 100n
    unlet t_ck1 t_ck2 known_a node_a known_b node_b held_residue
    meas tran t_ck1 when v(ck1) = $&half fall=1 td=$&start
    meas tran t_ck2 when v(ck2) = $&half fall=1 td=$&start
    let t_a = t_ck1 + 0.4n
    let t_b = t_ck2 - 0.2n
    meas tran known_a find known at=$&t_a
    meas tran node_a find node at=$&t_a
    meas tran known_b find known at=$&t_b
    meas tran node_b find node at=$&t_b
    meas tran held_residue find residue at=$&t_b
    echo "$&held_residue $&known_a $&node_a $&known_b $&node_b" >> sfdr.dat
    let k = k + 1
end
.endc
.end
