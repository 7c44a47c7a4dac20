* mim_schematic.sp   Capacitor lines of the schematic core
.subckt mdac_core bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 vresp vresn vss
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
xcfp0   sump cfop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp1   sump cfop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn0   sumn cfon sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn1   sumn cfon sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xccp vresp cmfb sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09
.ends mdac_core
