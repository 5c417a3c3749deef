* Lab 2 reference submission: one common-source gain cell of the four-stage
* distributed amplifier, its on-chip gate bias, and the gate-line section it sets.
*
* XM1: nfet_01v8 L=0.15, W=80 total in 16 fingers of 5 um. Near VGS 0.9 V and VDS 1.0 V
*      it gives ~29 mS at ~3.9 mA (the sweep plot): n gm Z0/2 = 4 x 29 mS x 25 = 9.3 dB,
*      over 4 dB above the 5-dB row, and ~3.9 mA of bias for the 3.2 mA peak an output
*      of 0 dBm asks of each stage.
* R_gate: ~10 ohm in series with the gate damps the line resonance far above the band
*      (field-notes: the amplifier oscillated near 57 GHz without it).
* C_tap: a 295 fF MiM at the tap makes most of the line's shunt capacitance, so the
*      line impedance moves little when the device's Cgs moves (corners, a mis-sized cell).
.param l_gate_section=1.0n

.subckt gain_cell drain gate vss
XR_gate gate gate_int sky130_fd_pr__res_generic_po W=5 L=1
XM1 drain gate_int vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16
XC_tap gate vss sky130_fd_pr__cap_mim_m3_1 W=12 L=12 MF=1 m=1
.ends gain_cell

* Gate bias from vdd: a 1:16 mirror (W=5 vs W=80, same L) fed by a poly resistor, so the
* cells' VGS tracks Vth over corners; MiM decoupling holds the bias node at RF.
.subckt gate_bias vdd bias vss
XR_ref vdd bias vss sky130_fd_pr__res_high_po W=1 L=9 mult=1 m=1
XM_ref bias bias vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1
XC_decouple bias vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends gate_bias
