// gain_cell -- small-signal behavioural model of the Lab 2 reference gain cell
// (labs/2-gain-cell/ref/gain_cell.sp, `.subckt gain_cell drain gate vss`:
// 6 x res_high_po gate resistor in series with nfet_01v8 W=120 nf=48 L=0.15).
//
// Linearised about the tt 27C 1.8 V operating point of
// `tclsh bin/dalab grade 2 labs/2-gain-cell/ref --out build/views-lab2`
// (run-tt-1.8/ngspice.log RESULT lines):
//   id 4.270 mA at VGS 0.8753 V, VDS 0.9460 V; gm 36.61 mS; gds 2.009 mS;
//   Cgs = -cgs + cgso = 67.10 + 29.56 = 96.66 fF; Cgd = cgd + cgdo = 0.057 + 29.56 = 29.61 fF.
// Gate resistor: 16.9 ohm (6 x 5.73/0.51 res_high_po, labs/4-layout/layout/README.md).
// Not modelled: large-signal I-V (the drain current is the tangent line, valid near the
// bias point only; it is not clipped), drain-bulk junction capacitance, noise, corners.
`include "constants.vams"
`include "disciplines.vams"

module gain_cell(drain, gate, vss);
    inout drain, gate, vss;
    electrical drain, gate, vss;
    electrical gi;

    parameter real id0  = 4.270e-3  from [0:inf);   // drain current at the bias point (A)
    parameter real vgs0 = 0.8753;                   // gate-source voltage at the bias point (V)
    parameter real vds0 = 0.9460;                   // drain-source voltage at the bias point (V)
    parameter real gm   = 36.61e-3  from [0:inf);   // transconductance (S)
    parameter real gds  = 2.009e-3  from [0:inf);   // output conductance (S)
    parameter real cgs  = 96.66e-15 from [0:inf);   // gate-source capacitance (F)
    parameter real cgd  = 29.61e-15 from [0:inf);   // gate-drain capacitance (F)
    parameter real rg   = 16.9      from (0:inf);   // series gate resistance (ohm)

    analog begin
        I(gate, gi)   <+ V(gate, gi)/rg;
        I(gi, vss)    <+ ddt(cgs*V(gi, vss));
        I(gi, drain)  <+ ddt(cgd*V(gi, drain));
        I(drain, vss) <+ id0 + gm*(V(gi, vss) - vgs0) + gds*(V(drain, vss) - vds0);
    end
endmodule
