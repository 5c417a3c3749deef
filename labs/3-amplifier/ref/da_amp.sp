* da_amp -- Lab 3 reference: four-stage L-type distributed amplifier, SKY130
* ports: in out vdd vss.  Line inductors are spiral subckts generated from
* spirals.csv by lib/spiral.tcl (the bench includes them, this deck does not).
* gain cells: sky130_fd_pr__nfet_01v8 W=120 (nf=48) L=0.15, series gate R (res_high_po),
* gate bias from an on-chip current mirror, drain line fed from vdd through its 50 ohm termination
.subckt da_amp in out vdd vss
* --- input DC block (24 x 30x30 MiM, ~44 pF)
XCblk_in in g0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=24 m=24
* --- gate line (L-type): in -> Lend -> tap1 -> Lg -> tap2 -> Lg -> tap3 -> Lg -> tap4 -> 50 ohm -> vbias
XLg1 g0 g1 vss spiral_lend
XLg2 g1 g2 vss spiral_lg
XLg3 g2 g3 vss spiral_lg
XLg4 g3 g4 vss spiral_lg
XRterm_g g4 vbias vss sky130_fd_pr__res_high_po W=5.73 L=1.36 mult=3 m=3
* --- drain line: vdd -> 50 ohm -> tap1 -> Ld -> tap2 -> Ld -> tap3 -> Ld -> tap4 -> Lend -> out
XRterm_d vdd d1 vss sky130_fd_pr__res_high_po W=5.73 L=1.36 mult=3 m=3
XLd1 d1 d2 vss spiral_ld
XLd2 d2 d3 vss spiral_ld
XLd3 d3 d4 vss spiral_ld
XLd4 d4 d5 vss spiral_lend
* --- output DC block (24 x 30x30 MiM, ~44 pF)
XCblk_out d5 out sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=24 m=24
* --- gain cells: ~17 ohm gate resistor (6 x res_high_po 5.73 x 0.51, for stability; L=0.51 is
*     the shortest the kit generator draws DRC-clean), ad/as for shared-diffusion fingers
XRg1 g1 gi1 vss sky130_fd_pr__res_high_po W=5.73 L=0.51 mult=6 m=6
XM1 d1 gi1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=48 ad=17.4 as=18 pd=13.92 ps=19.4
XRg2 g2 gi2 vss sky130_fd_pr__res_high_po W=5.73 L=0.51 mult=6 m=6
XM2 d2 gi2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=48 ad=17.4 as=18 pd=13.92 ps=19.4
XRg3 g3 gi3 vss sky130_fd_pr__res_high_po W=5.73 L=0.51 mult=6 m=6
XM3 d3 gi3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=48 ad=17.4 as=18 pd=13.92 ps=19.4
XRg4 g4 gi4 vss sky130_fd_pr__res_high_po W=5.73 L=0.51 mult=6 m=6
XM4 d4 gi4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=48 ad=17.4 as=18 pd=13.92 ps=19.4
* --- gate bias: current mirror reference (Rref + diode nfet), MiM decoupled
XRref vdd vbias vss sky130_fd_pr__res_high_po W=1 L=7.1 mult=1 m=1
XMbias vbias vbias vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=4
XCdec_bias vbias vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=24 m=24
* --- supply decoupling (~44 pF)
XCdec_vdd vdd vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=24 m=24
.ends da_amp
