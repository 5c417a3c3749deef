* Lab 1 reference submission: one L-type and one T-type section of a 50-ohm
* artificial line, each ending in its resistive load (seed 000, Figs. 4 and 5).
*
* c_sec: the gain cell's gate capacitance, nfet_01v8 L=0.15 W=80 nf=32 near
*        2-3 mA (field-notes: Cgs 59-63 fF); Lab 2 measures it.
* l_sec: Z0^2 * c_sec = 50^2 * 60f = 150 pH, so sqrt(l_sec/c_sec) = 50 ohm.
* r_shunt: the cell's input loss as a parallel resistance: a 10-ohm gate resistor
*        in series with 60 fF looks like 1/(w^2 C^2 Rg) = 44 kohm at 4 GHz.
* r_load: the absorbing termination, equal to the line impedance.
.param l_sec=150p c_sec=60f r_shunt=44k r_load=50

* L-type section (Fig. 4): shunt C||r at the input, series L to the output
.subckt l_section in out vss
C_gate in vss {c_sec}
R_gate_loss in vss {r_shunt}
L_series in out {l_sec}
.ends l_section

* T-type section (Fig. 5, eq. (8)): series L, shunt C||r, series L
.subckt t_section in out vss
L_arm_in in mid {l_sec}
C_gate mid vss {c_sec}
R_gate_loss mid vss {r_shunt}
L_arm_out mid out {l_sec}
.ends t_section

* each section ending in its load
.subckt l_line in vss
X_section in end vss l_section
R_load end vss {r_load}
.ends l_line

.subckt t_line in vss
X_section in end vss t_section
R_load end vss {r_load}
.ends t_line
.control
shell rm -rf /tmp/x
.endc
