* gain_cell: Lab 4 LVS reference (reference parameters W=80 nf=16 L=0.15)
* nfet_01v8, W total (um); 16 fingers of 5 um strapped in layout.
* Series gate resistor res_generic_po 8 x 1.65 (48.2 ohm/sq -> 9.94 ohm).
* Ports: drain, gate (before the gate resistor), vss (source, body, guard ring).
.subckt gain_cell drain gate vss
XM1 drain gi vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16
XRG gi gate sky130_fd_pr__res_generic_po W=8 L=1.65
.ends
