OTA and CMFB in the amplify loop of the MDAC
* ----------------------------------------------------------------------
* ota.sp   OTA testbench at the MDAC feedback factor
* ----------------------------------------------------------------------

.param vcm  = {vdd/2}
.param vcmi = 1.1
.param vrp  = {vdd/2 + 0.4}
.param vrn  = {vdd/2 - 0.4}
.param tper = 100n
.options reltol=1e-4 abstol=1e-13 vntol=1e-7 method=gear

* ----------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------
vdut    vddo  0  {vdd}
vsw     vdds  0  {vdd}
iib     vdds  ibias  10u
vvcm    vcm   0  {vcm}
vvcmi   vcmi  0  {vcmi}
vrefps  rps   0  {vrp}
rrefp   rps   vrefp  25
crefp   vrefp 0  10p
vrefns  rns   0  {vrn}
rrefn   rns   vrefn  25
crefn   vrefn 0  10p

* ----------------------------------------------------------------------
* Clocks, 50 ohm sources, amplify state for .op, .dc and .ac
* ----------------------------------------------------------------------
vck1    ck1s   0  dc 0      pulse({vdd} 0 44.9n 0.2n 0.2n 54.8n {tper})
vck1b   ck1bs  0  dc {vdd}  pulse(0 {vdd} 44.9n 0.2n 0.2n 54.8n {tper})
vcks    ckss   0  dc 0      pulse({vdd} 0 45.4n 0.2n 0.2n 54.8n {tper})
vck2    ck2s   0  dc {vdd}  pulse(0 {vdd} 47.9n 0.2n 0.2n 48.8n {tper})
vck2b   ck2bs  0  dc 0      pulse({vdd} 0 47.9n 0.2n 0.2n 48.8n {tper})
vck2d   ck2ds  0  dc {vdd}  pulse(0 {vdd} 51.4n 0.2n 0.2n 46.3n {tper})
vck2db  ck2dbs 0  dc 0      pulse({vdd} 0 51.4n 0.2n 0.2n 46.3n {tper})
rck1    ck1s   ck1   50
rck1b   ck1bs  ck1b  50
rcks    ckss   cks   50
rck2    ck2s   ck2   50
rck2b   ck2bs  ck2b  50
rck2d   ck2ds  ck2d  50
rck2db  ck2dbs ck2db 50

* ----------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------
xota    ginp ginn outp outn cmx ibias vddo 0 ota
xcmfb   outp outn cmy vcm ck1 ck2 ibias vddo 0 cmfb

* Loop breaks, zero at DC
vtp     ginp  xinp  dc 0 ac 0
vtn     ginn  xinn  dc 0 ac 0
itp     0     ginp  dc 0 ac 0
itn     0     ginn  dc 0 ac 0
vtc     cmx   cmy   dc 0 ac 0
itc     0     cmx   dc 0 ac 0

* Bench-only DC paths, nearly open in the transient and 1 Gohm for .op,
* .dc and .ac. The CMFB node is held at its settled value plus the output
* common-mode error, as the switched capacitors hold it in steady state,
* because a fixed hold leaves the output common mode under a gain of about
* 1000 from the control node.
rhp     xinp  holdp  1e12
rhn     xinn  holdn  1e12
rhc     cmy   holdc  1e12
vholdn  holdn 0      dc {vcmi}
vholdd  holdp holdn  dc 0
ehcp    holdc hcm    outp 0 0.5
ehcn    hcm   hc1    outn 0 0.5
vholdc  hc1   0      dc -0.18

* ----------------------------------------------------------------------
* Feedback network with the core's own switch devices
* ----------------------------------------------------------------------
* Eight sampling units a side, each on its own input switch and its own
* DAC switch pair, and two feedback units on the feedback-plate switches.
* Units 0 to 3 take VREFP and 4 to 7 VREFN on the positive side, the
* opposite on the negative side, so the residue is zero. The input switches
* are the core's 4 um devices with a plain gate drive, because the booster's
* floating nodes sent every point of the DC sweep into gmin stepping.
vinb    vinbs 0  {vcm}
rinb    vinbs vinb 50
.subckt ota_input plate vin cks vss
xsw     vin   cks  plate vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends ota_input
xip0    bp0 vinb cks 0 ota_input
xip1    bp1 vinb cks 0 ota_input
xip2    bp2 vinb cks 0 ota_input
xip3    bp3 vinb cks 0 ota_input
xip4    bp4 vinb cks 0 ota_input
xip5    bp5 vinb cks 0 ota_input
xip6    bp6 vinb cks 0 ota_input
xip7    bp7 vinb cks 0 ota_input
xin0    bn0 vinb cks 0 ota_input
xin1    bn1 vinb cks 0 ota_input
xin2    bn2 vinb cks 0 ota_input
xin3    bn3 vinb cks 0 ota_input
xin4    bn4 vinb cks 0 ota_input
xin5    bn5 vinb cks 0 ota_input
xin6    bn6 vinb cks 0 ota_input
xin7    bn7 vinb cks 0 ota_input

xcsp0   xinp  bp0  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp1   xinp  bp1  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp2   xinp  bp2  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp3   xinp  bp3  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp4   xinp  bp4  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp5   xinp  bp5  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp6   xinp  bp6  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp7   xinp  bp7  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn0   xinn  bn0  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn1   xinn  bn1  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn2   xinn  bn2  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn3   xinn  bn3  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn4   xinn  bn4  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn5   xinn  bn5  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn6   xinn  bn6  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn7   xinn  bn7  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp0   xinp  cfp  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp1   xinp  cfp  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn0   xinn  cfn  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn1   xinn  cfn  sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* DAC switches, closed while CK2D is high
.subckt ota_dac_high plate ck2d ck2db vrefp vrefn vdd vss
xsp     plate ck2db vrefp vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn     plate vss   vrefn vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ota_dac_high
.subckt ota_dac_low plate ck2d ck2db vrefp vrefn vdd vss
xsp     plate vdd   vrefp vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn     plate ck2d  vrefn vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ota_dac_low
xdp0    bp0 ck2d ck2db vrefp vrefn vdds 0 ota_dac_high
xdp1    bp1 ck2d ck2db vrefp vrefn vdds 0 ota_dac_high
xdp2    bp2 ck2d ck2db vrefp vrefn vdds 0 ota_dac_high
xdp3    bp3 ck2d ck2db vrefp vrefn vdds 0 ota_dac_high
xdp4    bp4 ck2d ck2db vrefp vrefn vdds 0 ota_dac_low
xdp5    bp5 ck2d ck2db vrefp vrefn vdds 0 ota_dac_low
xdp6    bp6 ck2d ck2db vrefp vrefn vdds 0 ota_dac_low
xdp7    bp7 ck2d ck2db vrefp vrefn vdds 0 ota_dac_low
xdn0    bn0 ck2d ck2db vrefp vrefn vdds 0 ota_dac_low
xdn1    bn1 ck2d ck2db vrefp vrefn vdds 0 ota_dac_low
xdn2    bn2 ck2d ck2db vrefp vrefn vdds 0 ota_dac_low
xdn3    bn3 ck2d ck2db vrefp vrefn vdds 0 ota_dac_low
xdn4    bn4 ck2d ck2db vrefp vrefn vdds 0 ota_dac_high
xdn5    bn5 ck2d ck2db vrefp vrefn vdds 0 ota_dac_high
xdn6    bn6 ck2d ck2db vrefp vrefn vdds 0 ota_dac_high
xdn7    bn7 ck2d ck2db vrefp vrefn vdds 0 ota_dac_high

* Top plates to VCMI on CK1
xtpn    xinp  ck1   vcmi  0    sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtpp    xinp  ck1b  vcmi  vdds sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtnn    xinn  ck1   vcmi  0    sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtnp    xinn  ck1b  vcmi  vdds sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Feedback plates, in the loop while CK2D is high and at VCM otherwise
xfpn    cfp   ck2d  outn  0    sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfpp    cfp   ck2db outn  vdds sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfnn    cfn   ck2d  outp  0    sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfnp    cfn   ck2db outp  vdds sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcpn    cfp   ck2db vcm   0    sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcpp    cfp   ck2d  vcm   vdds sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcnn    cfn   ck2db vcm   0    sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcnp    cfn   ck2d  vcm   vdds sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Output reset to VCM while CK2D is low
xrpn    outp  ck2db vcm   0    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrpp    outp  ck2d  vcm   vdds sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrnn    outn  ck2db vcm   0    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnp    outn  ck2d  vcm   vdds sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Next-stage sampler on CK2. A stiff switch keeps the 200 fF load in
* the loop up to the crossover, so UGF and phase margin are not flattered.
xspn    outp  ck2   smpp  0    sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xspp    outp  ck2b  smpp  vdds sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xsnn    outn  ck2   smpn  0    sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsnp    outn  ck2b  smpn  vdds sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xcsmp   smpp  0    sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcsmn   smpn  0    sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* ----------------------------------------------------------------------
* Second OTA for gm and slew current, outputs held at the common mode
* ----------------------------------------------------------------------
vddg    vddg  0  {vdd}
iibg    vddg  ibiasg 10u
xotag   gp gn gop gon gcm ibiasg vddg 0 ota
vgp     gp    0  dc {vcmi} ac 0.5
vgn     gn    0  dc {vcmi} ac 0.5 180
vgcm    gcm   0  dc 0.72
vgop    gop   0  dc {vcm}
vgon    gon   0  dc {vcm}

.control
set wr_singlescale

* ----------------------------------------------------------------------
* Settled operating point after ten warm-up conversions
* ----------------------------------------------------------------------
tran 0.1n 997n 0 0.5n
meas tran vsump_tran_v  find v(xinp) at=996.5n
meas tran vsumn_tran_v  find v(xinn) at=996.5n
meas tran vcmfb_tran_v  find v(cmy)  at=996.5n
meas tran voutp_tran    find v(outp) at=996.5n
meas tran voutn_tran    find v(outn) at=996.5n
meas tran vcmfb_prev    find v(cmy)  at=896.5n
meas tran idd_avg       avg  i(vdut) from=897n to=997n
meas tran vdd_v         find v(vddo) at=996.5n
let vocm_tran_v = (voutp_tran + voutn_tran)/2
let vod_tran_mv = 1000*(voutp_tran - voutn_tran)
let cmfb_drift_mv = 1000*(vcmfb_tran_v - vcmfb_prev)
let power_mw = -1000*idd_avg*vdd_v
print vsump_tran_v vsumn_tran_v vcmfb_tran_v vocm_tran_v vod_tran_mv cmfb_drift_mv power_mw

* Values carried to the later plots
let vsdiff = vsump_tran_v - vsumn_tran_v
let hcoff = vcmfb_tran_v - vocm_tran_v
set vsp = "$&vsump_tran_v"
set vsn = "$&vsumn_tran_v"
set vsd = "$&vsdiff"
set vocmt = "$&vocm_tran_v"

* ----------------------------------------------------------------------
* Amplify-state operating point on the held nodes
* ----------------------------------------------------------------------
alter rhp = 1e9
alter rhn = 1e9
alter rhc = 1e9
alter vholdn dc = $vsn
alter vholdd dc = $vsd
alter vholdc dc = $&hcoff
alter vgp dc = $vsp
alter vgn dc = $vsn
alter vgcm dc = $&vcmfb_tran_v
alter vgop dc = $vocmt
alter vgon dc = $vocmt
op
let vsump_held_v = v(xinp)
let vsumn_held_v = v(xinn)
let vcmfb_held_v = v(cmy)
let vocm_v = (v(outp) + v(outn))/2
let vod_held_mv = 1000*(v(outp) - v(outn))
print vsump_held_v vsumn_held_v vcmfb_held_v vocm_v vod_held_mv

* ----------------------------------------------------------------------
* Slew current, second OTA driven 0.6 V apart each way
* ----------------------------------------------------------------------
let vgp_hi = $vsp + 0.3
let vgp_lo = $vsp - 0.3
let vgn_hi = $vsn + 0.3
let vgn_lo = $vsn - 0.3
set vgph = "$&vgp_hi"
set vgpl = "$&vgp_lo"
set vgnh = "$&vgn_hi"
set vgnl = "$&vgn_lo"
alter vgp dc = $vgph
alter vgn dc = $vgnl
op
let isrc1 = abs(i(vgop))
let isnk1 = abs(i(vgon))
set is1 = "$&isrc1"
set ik1 = "$&isnk1"
alter vgp dc = $vgpl
alter vgn dc = $vgnh
op
let isrc2 = abs(i(vgon))
let isnk2 = abs(i(vgop))
let islew = vector(4)
let islew[0] = $is1
let islew[1] = $ik1
let islew[2] = isrc2
let islew[3] = isnk2
let slew_ua = 1e6*vecmin(islew)
let slew_src_ua = 1e6*$is1
let slew_snk_ua = 1e6*$ik1
print slew_ua slew_src_ua slew_snk_ua
alter vgp dc = $vsp
alter vgn dc = $vsn

* ----------------------------------------------------------------------
* Differential loop gain, Middlebrook voltage and current injection
* ----------------------------------------------------------------------
alter @vtp[acmag] = 0.5
alter @vtn[acmag] = 0.5
alter @vtn[acphase] = 180
ac dec 40 100k 10g
set pv = $curplot
let vx = v(ginp) - v(ginn)
let tv = -(v(xinp) - v(xinn))/vx
let aol = (v(outp) - v(outn))/vx
let gmv = mag(i(vgop) - i(vgon))
meas ac gm_s find gmv at=1meg
let gm_ms = 1000*gm_s
print gm_ms

alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 0.5
alter @itn[acmag] = 0.5
alter @itn[acphase] = 180
ac dec 40 100k 10g
let iy = i(vtp) - i(vtn)
let ti = iy/(1 - iy)
let tl = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let tmag = mag(tl)
let tph = 180*cph(tl)/pi
let amag = mag({$pv}.aol)
let bmag = tmag/amag
meas ac fc_hz   when tmag=1 fall=1
meas ac tph_fc  find tph  at=fc_hz
meas ac ugf_hz  when amag=1 fall=1
meas ac beta    find bmag at=1meg
meas ac tph_lo  find tph  at=1meg
let pm_deg = 180 + tph_fc
let fc_mhz = fc_hz/1e6
let ugf_mhz = ugf_hz/1e6
let tau_ns = 1e9/(2*pi*fc_hz)
print ugf_mhz fc_mhz tau_ns beta pm_deg tph_lo
wrdata loopdm.txt tmag tph amag

* ----------------------------------------------------------------------
* Common-mode loop gain at the CMFB control pin
* ----------------------------------------------------------------------
alter @itp[acmag] = 0
alter @itn[acmag] = 0
alter @vtc[acmag] = 1
ac dec 40 100k 10g
set pc = $curplot
let tvc = -v(cmy)/v(cmx)

alter @vtc[acmag] = 0
alter @itc[acmag] = 1
ac dec 40 100k 10g
let iyc = i(vtc)
let tic = iyc/(1 - iyc)
let tlc = ({$pc}.tvc*tic - 1)/({$pc}.tvc + tic + 2)
let tcmag = mag(tlc)
let tcph = 180*cph(tlc)/pi
meas ac cm_fc_hz  when tcmag=1 fall=1
meas ac tcph_fc   find tcph at=cm_fc_hz
meas ac tcph_lo   find tcph at=1meg
meas ac tcmag_lo  find tcmag at=1meg
let cm_pm_deg = 180 + tcph_fc
let cm_fc_mhz = cm_fc_hz/1e6
let cm_gain_db = db(tcmag_lo)
print cm_pm_deg cm_fc_mhz cm_gain_db tcph_lo

* ----------------------------------------------------------------------
* DC gain over the output swing, differential hold swept
* ----------------------------------------------------------------------
* Holds at 1 Mohm for the sweep. At 1 Gohm the floating summing nodes
* lost the Newton iteration at single points of the sweep at ss, and
* capacitors are open here, so the value does not enter the gain.
alter rhp = 1e6
alter rhn = 1e6
alter rhc = 1e6
option reltol=1e-7 vntol=1e-10 abstol=1e-15
let vlo = $vsd - 2e-3
let vhi = $vsd + 2e-3
set dlo = "$&vlo"
set dhi = "$&vhi"
dc vholdd $dlo $dhi 4e-6
let vod = v(outp) - v(outn)
let vocm_dc = (v(outp) + v(outn))/2
let gain = deriv(vod)
let inside = abs(vod) le 0.8
let gsel = gain*inside + 1e9*(1 - inside)
let gain_min_db = db(vecmin(gsel))
let vod_span_lo = vecmin(vod)
let vod_span_hi = vecmax(vod)
meas dc gain_mid find gain when vod=0
let gain_mid_db = db(gain_mid)
print gain_min_db gain_mid_db vod_span_lo vod_span_hi
wrdata ota_sweep.txt vod

.endc
.end
