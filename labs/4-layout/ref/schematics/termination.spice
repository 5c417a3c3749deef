* termination: Lab 4 LVS reference. 4 x res_high_po 5.73 x 2.24 in parallel.
* One segment: 345.8/(5.73+0.156) + 325*(2.24+0.247)/5.73 = 58.75 + 141.06 = 199.81 ohm
* R = 199.81/4 = 49.95 ohm.  Third pin: substrate (guard ring), internal.
.subckt termination a b
XR1 a b sub sky130_fd_pr__res_high_po_5p73 L=2.24
XR2 a b sub sky130_fd_pr__res_high_po_5p73 L=2.24
XR3 a b sub sky130_fd_pr__res_high_po_5p73 L=2.24
XR4 a b sub sky130_fd_pr__res_high_po_5p73 L=2.24
.ends
