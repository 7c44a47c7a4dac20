* mim_extracted.sp   Extracted-style core: renumbered MIMs, wiring caps
.subckt mdac_core bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7
+ vresp vresn vss
x0 sump bp0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
x1 sumn cfon sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
x2 sump bp1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
x3 sump bp2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
x4 vss vss sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
x5 sump cfop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
x6 sump cfop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
x7 sump bp3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
x8 sump bp4 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
x9 sump bp5 sky130_fd_pr__cap_mim_m3_1
+ w=4.85 l=4.85
x10 sump bp6 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
x11 sump bp7 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
x12 sumn bn3 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
x13 sumn bn0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
x14 sumn bn1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
x15 sumn bn2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
x16 sumn bn4 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
x17 sumn bn5 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
x18 sumn bn6 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
x19 sumn cfon sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
x20 sumn bn7 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
x21 xota_foldp vbp sky130_fd_pr__pfet_01v8 w=160 l=1
c1 sump vss 12.5f
c2 sump bp3 0.30f
c3 bp3 sump 0.12f
c4 sumn bn3 3.5e-16
c5 bp3 vss 2.1f
c6 bn3 sump 0.05f
c7 sump cfop 1.5f
c8 vresn sump 0.5f
.ends mdac_core
