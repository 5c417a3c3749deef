* Lab 2 reference submission: one common-source gain cell of the four-stage
* distributed amplifier (the same cell as labs/3-amplifier/ref/da_amp.sp), its on-chip
* gate bias, and the gate-line section it sets.
*
* XM1: nfet_01v8 L=0.15, W=120 total in 48 fingers of 2.5 um (ad/as/pd/ps for shared
*      diffusion). Near 4.3 mA it gives ~37 mS: n gm Z0/2 = 4 x 37 mS x 25 ohm, about
*      11.3 dB, several dB above the 5-dB row for the line losses the estimate leaves out
*      and for a half-width cell to fail the block's gain row (Lab 3 handout), and ~4 mA
*      of bias for the 3.2 mA peak an output of 0 dBm asks of each stage.
* XR_gate: ~17 ohm (res_high_po W=5.73 L=0.51, 6 in parallel; 0.51 is the shortest body the
*      kit generator draws DRC-clean) in series with the gate damps
*      the line resonance far above the band (field notes: 57 GHz without it).
* l_gate_section: the gate spiral lg of labs/3-amplifier/ref/spirals.csv (0.908 nH by the
*      lab's spiral model); c_line_extra: that spiral's shunt capacitance to substrate
*      (73 fF, half from each of the two spirals that meet at a tap).
.param l_gate_section=0.908n c_line_extra=73f

.subckt gain_cell drain gate vss
XR_gate gate gate_int vss sky130_fd_pr__res_high_po W=5.73 L=0.51 mult=6 m=6
XM1 drain gate_int vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=48 ad=17.4 as=18 pd=13.92 ps=19.4
.ends gain_cell

* Gate bias from vdd: a 1:12 mirror (W=10 nf=4, a four-finger slice of the cell's W=120 nf=48, same L)
* fed by a poly resistor, so the cells' VGS tracks Vth over corners; 44 pF of MiM holds
* the bias node at RF (the gate-line termination returns here).
.subckt gate_bias vdd bias vss
XR_ref vdd bias vss sky130_fd_pr__res_high_po W=1 L=7.1 mult=1 m=1
XM_ref bias bias vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=4
XC_decouple bias vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=24 m=24
.ends gate_bias
