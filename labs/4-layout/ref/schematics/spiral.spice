* spiral: Lab 4 LVS reference.  The met5 spiral itself is a wire; 1 um of its
* outer lead is drawn as rm5 (met5 + metal-resistor id) and extracts as
* res_generic_m5, W = spiral width (6 um), L = 1 um (29 mohm/sq -> 4.8 mohm).
.subckt spiral a b
R1 a b sky130_fd_pr__res_generic_m5 W=6 L=1
.ends
