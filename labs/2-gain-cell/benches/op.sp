* Lab 2 bench: the gain cell at its operating point, as it sits in the amplifier.
* Four cells share one drain node fed from vdd through the 50-ohm drain termination
* and one gate bias; ideal elements here belong to the bench only.
.lib @KIT_LIB@ @CORNER@
.include @SUBMISSION@
.temp @TEMP@

V_supply vdd 0 dc @VDD@
X_gate_bias vdd bias 0 gate_bias
* the drain termination fed from vdd (Lab 3 draws it in res_high_po)
R_drain_term vdd drain 50
X_cell_1 drain bias 0 gain_cell
X_cell_2 drain bias 0 gain_cell
X_cell_3 drain bias 0 gain_cell
X_cell_4 drain bias 0 gain_cell

* a copy of the cell at the same DC, driven by 1 V AC at its gate pin, its drain loaded
* as the drain line loads it (Z0/2 = 25 ohm, both directions of the line): its gate
* current gives the capacitance the gate line sees at a tap, Miller share included
E_gate_copy gate_dc 0 bias 0 1
V_gate_ac gate_dc gate_ac dc 0 ac 1
E_drain_copy drain_dc 0 drain 0 1
R_drain_line drain_dc drain_ac 25
X_cell_ac drain_ac gate_ac 0 gain_cell
* and the bare transistor at the same DC with its drain held (AC ground): its AC gate
* current checks the Cgg its own op reports (cgg + overlaps)
V_gate_ac_held gate_dc gate_held dc 0 ac 1
XM_held drain_dc gate_held 0 0 sky130_fd_pr__nfet_01v8 L=@L@ W=@W@ nf=@NF@

* the bare transistor at the cell's drain voltage, for the VGS sweep
V_sweep_gate sweep_gate 0 dc 0.8
E_sweep_drain sweep_drain 0 drain 0 1
XM_sweep sweep_drain sweep_gate 0 0 sky130_fd_pr__nfet_01v8 L=@L@ W=@W@ nf=@NF@

.control
op
let id = @m.x_cell_1.xm1.msky130_fd_pr__nfet_01v8[id]
let gm = @m.x_cell_1.xm1.msky130_fd_pr__nfet_01v8[gm]
let gds = @m.x_cell_1.xm1.msky130_fd_pr__nfet_01v8[gds]
let vth = @m.x_cell_1.xm1.msky130_fd_pr__nfet_01v8[vth]
let cgg = @m.x_cell_1.xm1.msky130_fd_pr__nfet_01v8[cgg]
let cgs = @m.x_cell_1.xm1.msky130_fd_pr__nfet_01v8[cgs]
let cgd = @m.x_cell_1.xm1.msky130_fd_pr__nfet_01v8[cgd]
let cgso = @m.x_cell_1.xm1.msky130_fd_pr__nfet_01v8[cgso]
let cgdo = @m.x_cell_1.xm1.msky130_fd_pr__nfet_01v8[cgdo]
let cgbo = @m.x_cell_1.xm1.msky130_fd_pr__nfet_01v8[cgbo]
let idd = -i(v_supply)
let vbias = v(bias)
let vdrain = v(drain)
echo RESULT id $&id
echo RESULT gm $&gm
echo RESULT gds $&gds
echo RESULT vth $&vth
echo RESULT cgg $&cgg
echo RESULT cgs $&cgs
echo RESULT cgd $&cgd
echo RESULT cgso $&cgso
echo RESULT cgdo $&cgdo
echo RESULT cgbo $&cgbo
echo RESULT idd $&idd
echo RESULT vbias $&vbias
echo RESULT vdrain $&vdrain
let cgg_held_op = @m.xm_held.msky130_fd_pr__nfet_01v8[cgg] + @m.xm_held.msky130_fd_pr__nfet_01v8[cgso] + @m.xm_held.msky130_fd_pr__nfet_01v8[cgdo] + @m.xm_held.msky130_fd_pr__nfet_01v8[cgbo]
echo RESULT cgg_held_op $&cgg_held_op
ac lin 1 1e9 1e9
let ctap = abs(imag(i(v_gate_ac)))/(2*pi*1e9)
echo RESULT ctap $&ctap
let cheld = abs(imag(i(v_gate_ac_held)))/(2*pi*1e9)
echo RESULT cgg_ac_held $&cheld
foreach vg @VGS_LIST@
  alter v_sweep_gate dc = $vg
  op
  echo RESULT sweep $vg $&@m.xm_sweep.msky130_fd_pr__nfet_01v8[id] $&@m.xm_sweep.msky130_fd_pr__nfet_01v8[gm] $&@m.xm_sweep.msky130_fd_pr__nfet_01v8[cgg] $&@m.xm_sweep.msky130_fd_pr__nfet_01v8[cgso] $&@m.xm_sweep.msky130_fd_pr__nfet_01v8[cgdo] $&@m.xm_sweep.msky130_fd_pr__nfet_01v8[cgbo]
end
.endc
.end
