* ----------------------------------------------------------------------
* mdac_core.sp   2.5-bit MDAC: capacitor array, switches and OTA
* ----------------------------------------------------------------------

* ----------------------------------------------------------------------
* Gates for the switch drivers
* ----------------------------------------------------------------------

.subckt mdac_inv4 a y vdd vss
xmp        y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; drives the top-plate and reset switch gates
xmn        y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends mdac_inv4

.subckt mdac_inv a y vdd vss
xmp        y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; about 2x the NMOS for equal edges
xmn        y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; minimum-ish, light load
.ends mdac_inv

.subckt mdac_nand2 a b y vdd vss
xmpa       y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb       y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna       y a mid vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; stacked, so twice the inverter's
xmnb       mid b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mdac_nand2

.subckt mdac_nor2 a b y vdd vss
xmpa       mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; stacked, so twice the inverter's
xmpb       y b mid vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmna       y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmnb       y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends mdac_nor2

* ----------------------------------------------------------------------
* One DAC unit: both sides' reference switches and their drivers
* ----------------------------------------------------------------------
* The switches close only while CK2D is high, and d is already settled by
* then, so each pair breaks before it makes. The negative side takes the
* opposite reference.

.subckt mdac_dac_unit d ck2d ck2d_b bp bn vrefp vrefn vdd vss
xdinv   d db vdd vss mdac_inv
xgpp    d ck2d gpp vdd vss mdac_nand2
xgpn    d ck2d_b gpn vdd vss mdac_nor2
xgnp    db ck2d gnp vdd vss mdac_nand2
xgnn    db ck2d_b gnn vdd vss mdac_nor2
xswpp      bp gpp vrefp vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; VREFP is VDD/2+0.4, so PMOS alone; 2 um keeps R*Cu under 30 ps
xswpn      bp gpn vrefn vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; VREFN is VDD/2-0.4, so NMOS alone
xswnp      bn gnp vrefp vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswnn      bn gnn vrefn vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mdac_dac_unit

* ----------------------------------------------------------------------
* MDAC core
* ----------------------------------------------------------------------

.subckt mdac_core bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 d0 d1 d2 d3 d4 d5 d6 d7
+ ck1 ck2 ck2d vrefp vrefn vcm vcmi ibias vresp vresn vdd vss

* Clock buffers
xck1a   ck1 ck1_b vdd vss mdac_inv4
xck1b   ck1_b ck1_s vdd vss mdac_inv4
xck2da  ck2d ck2d_b vdd vss mdac_inv4
xck2db  ck2d_b ck2d_s vdd vss mdac_inv4

* Sampling units, top plate on the summing node
xcsp0   sump bp0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85   ; 50 fF unit, residue gain Cs/Cf = 4
xcsp1   sump bp1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp2   sump bp2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp3   sump bp3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp4   sump bp4 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp5   sump bp5 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp6   sump bp6 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp7   sump bp7 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn0   sumn bn0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn1   sumn bn1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn2   sumn bn2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn3   sumn bn3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn4   sumn bn4 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn5   sumn bn5 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn6   sumn bn6 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn7   sumn bn7 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Feedback capacitors, two units a side
* Their output plates (cfop, cfon) are held at VCM by their own switches
* while CK2D is low and join the outputs only while it is high. While the
* units track, the OTA is open loop and its outputs wander off VCM with the
* summing-node drop, so the charge frozen at CK1 fall must not see them.
xcfp0   sump cfop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp1   sump cfop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn0   sumn cfon sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn1   sumn cfon sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Top-plate switches to VCMI
* They open at CK1 fall, the sampling instant, ahead of the bottom plates.
* Their resistance times the side's capacitance delays the MDAC's sample
* against the comparators', so it is kept near 0.2 ns (0.36 mV of tracking
* drop at tt for 0.44 uA of charging current a side).
xtpn_p     sump ck1_s vcmi vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; lvt, because a standard NMOS at 1.1 V with 1.1 V of body bias barely conducts
xtpp_p     sump ck1_b vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; lvt at its least length
xtpn_n     sumn ck1_s vcmi vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xtpp_n     sumn ck1_b vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Output reset to VCM while CK2D is low
xrsn_p     vresp ck2d_b vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; the OTA, open loop in reset, pulls the output off VCM by its current times this resistance
xrsp_p     vresp ck2d_s vcm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrsn_n     vresn ck2d_b vcm vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsp_n     vresn ck2d_s vcm vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Feedback plates
xfbn_p     cfop ck2d_s vresp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; in the loop, 20 ps with Cf keeps its pole far above crossover
xfbp_p     cfop ck2d_b vresp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; carries the top of the swing
xfbn_n     cfon ck2d_s vresn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfbp_n     cfon ck2d_b vresn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xcrn_p     cfop ck2d_b vcm vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; lvt, because standard devices at VCM barely conduct at ss_cold and left 4% of the last residue on 200 fF
xcrp_p     cfop ck2d_s vcm vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; lvt at its least length
xcrn_n     cfon ck2d_b vcm vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcrp_n     cfon ck2d_s vcm vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DAC units
xdac0   d0 ck2d_s ck2d_b bp0 bn0 vrefp vrefn vdd vss mdac_dac_unit
xdac1   d1 ck2d_s ck2d_b bp1 bn1 vrefp vrefn vdd vss mdac_dac_unit
xdac2   d2 ck2d_s ck2d_b bp2 bn2 vrefp vrefn vdd vss mdac_dac_unit
xdac3   d3 ck2d_s ck2d_b bp3 bn3 vrefp vrefn vdd vss mdac_dac_unit
xdac4   d4 ck2d_s ck2d_b bp4 bn4 vrefp vrefn vdd vss mdac_dac_unit
xdac5   d5 ck2d_s ck2d_b bp5 bn5 vrefp vrefn vdd vss mdac_dac_unit
xdac6   d6 ck2d_s ck2d_b bp6 bn6 vrefp vrefn vdd vss mdac_dac_unit
xdac7   d7 ck2d_s ck2d_b bp7 bn7 vrefp vrefn vdd vss mdac_dac_unit

* Amplifier and common-mode feedback
* The summing node on the positive side drives the OTA's negative input,
* so VRESP = VCM + 4 (VINP - VDACP).
xota    sumn sump vresp vresn cmfb ibias vdd vss ota
xcmfb   vresp vresn cmfb vcm ck1 ck2 ibias vdd vss cmfb

.ends mdac_core
