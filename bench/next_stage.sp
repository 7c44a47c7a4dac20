* ----------------------------------------------------------------------
* next_stage.sp   Next-stage sampler load, one side
* ----------------------------------------------------------------------
* Tracks the residue while CK2 is high and holds it from CK2 fall, through
* its own clock buffer, so the race with the output reset is seen. The
* switch is bootstrapped, because a transmission gate at 1.7 V that keeps
* the 200 fF in the loop up to the OTA crossover injects tens of mV of
* signal-dependent charge. Its bulk is at ground, so the body effect leaves
* a few mV of kick that depends on the residue.

.subckt next_stage in ck hold vdd vss

* Clock buffer
xbufan  ck_b   ck     vss    vss    sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xbufap  ck_b   ck     vdd    vdd    sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xbufbn  ck_i   ck_b   vss    vss    sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xbufbp  ck_i   ck_b   vdd    vdd    sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* Booster, charged to VDD while CK2 is low
xcboot  top    bot                  sky130_fd_pr__cap_mim_m3_1  w=12   l=12
xpchg   top    gate   vdd    top    sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xnbot   bot    ck_b   vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* Booster onto the gate while CK2 is high
xpstop  ctl    ck_i   vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xnstart ctl    ck_i   bot    vss    sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
xpon    gate   ctl    top    top    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xnin    in     gate   bot    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* Gate discharge
xnprot  gate   vdd    mid    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xnoff   mid    ck_b   vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* Switch and 200 fF
* 140 to 310 ohm over the corners and the residue range, so the load's
* pole stays above 2.5 GHz.
xsw     in     gate   hold   vss    sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58
xc0     hold   vss                  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
xc1     hold   vss                  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
xc2     hold   vss                  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
xc3     hold   vss                  sky130_fd_pr__cap_mim_m3_1  w=4.85 l=4.85
.ends next_stage
