v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {da_amp.sym} 0 0 0 0 {name=xamp}
C {gain_cell.sym} 0 200 0 0 {name=xgc}
C {gate_bias.sym} 0 400 0 0 {name=xgb}
C {lab_pin.sym} -80 -20 0 0 {name=l1 lab=rf_in}
C {lab_pin.sym} 80 -20 0 1 {name=l2 lab=rf_out}
C {lab_pin.sym} 80 0 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 80 20 0 1 {name=l4 lab=GND}
C {lab_pin.sym} -80 190 0 0 {name=l5 lab=g1}
C {lab_pin.sym} 80 190 0 1 {name=l6 lab=d1}
C {lab_pin.sym} 80 210 0 1 {name=l7 lab=GND}
C {lab_pin.sym} -80 390 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} 80 390 0 1 {name=l9 lab=g1}
C {lab_pin.sym} 80 410 0 1 {name=l10 lab=GND}
