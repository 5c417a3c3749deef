* gate_bias: Lab 4 LVS reference. Divider vdd -> bias -> vss from 9 equal
* res_high_po 1.41 x 10 segments (5 above bias, 4 below), each
* 345.8/1.566 + 325*10.247/1.41 = 2583 ohm; bias = 1.8 * 4/9 = 0.80 V, 77 uA.
* bias decoupled to vss by cap_mim_m3_1 30 x 30 (1.82 pF).  sub = guard ring.
.subckt gate_bias vdd bias vss
XR1 vdd n1 sub sky130_fd_pr__res_high_po_1p41 L=10
XR2 n1 n2 sub sky130_fd_pr__res_high_po_1p41 L=10
XR3 n2 n3 sub sky130_fd_pr__res_high_po_1p41 L=10
XR4 n3 n4 sub sky130_fd_pr__res_high_po_1p41 L=10
XR5 n4 bias sub sky130_fd_pr__res_high_po_1p41 L=10
XR6 bias n6 sub sky130_fd_pr__res_high_po_1p41 L=10
XR7 n6 n7 sub sky130_fd_pr__res_high_po_1p41 L=10
XR8 n7 n8 sub sky130_fd_pr__res_high_po_1p41 L=10
XR9 n8 vss sub sky130_fd_pr__res_high_po_1p41 L=10
XC1 bias vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
.ends
