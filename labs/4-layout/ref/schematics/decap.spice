* decap: Lab 4 LVS reference. 2 x 2 cap_mim_m3_1 30 x 30 in parallel
* C = 4 x 2.0 fF/um2 x 30.15^2 = 7.27 pF.  top = met4 plate, bottom = met3 plate.
.subckt decap top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC2 top bottom sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC3 top bottom sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XC4 top bottom sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends
