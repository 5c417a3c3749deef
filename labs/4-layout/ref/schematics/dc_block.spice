* dc_block: Lab 4 LVS reference. 3 x 3 cap_mim_m3_1 30 x 30 in parallel
* C = 9 x 2.0 fF/um2 x 30.15^2 = 16.4 pF.  top = met4 plate, bottom = met3 plate.
.subckt dc_block top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2 top bottom sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC3 top bottom sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC4 top bottom sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC5 top bottom sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC6 top bottom sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC7 top bottom sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC8 top bottom sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC9 top bottom sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends
