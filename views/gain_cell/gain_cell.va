// gain_cell -- small-signal behavioural model of the Lab 2 reference gain cell
// (labs/2-gain-cell/ref/gain_cell.sp, `.subckt gain_cell drain gate vss`:
// 8 x res_high_po gate resistor in series with nfet_01v8 W=100 nf=40 L=0.15).
//
// Linearised about the tt 27C 1.8 V operating point of
// `tclsh bin/dalab grade 2 labs/2-gain-cell/ref --out build/views-lab2`
// (run-tt-1.8/ngspice.log RESULT lines):
//   id 4.100 mA at VGS 0.8910 V, VDS 0.9799 V; gm 32.64 mS; gds 1.816 mS;
//   Cgs = -cgs + cgso = 56.65 + 24.63 = 81.28 fF; Cgd = cgd + cgdo = 0.045 + 24.63 = 24.68 fF.
// Gate resistor: 12.7 ohm (8 x 5.73/0.51 res_high_po, labs/4-layout/layout/README.md).
// Not modelled: large-signal I-V (the drain current is the tangent line, valid near the
// bias point only; it is not clipped), drain-bulk junction capacitance, noise, corners.
`include "constants.vams"
`include "disciplines.vams"

module gain_cell(drain, gate, vss);
    inout drain, gate, vss;
    electrical drain, gate, vss;
    electrical gi;

    parameter real id0  = 4.100e-3  from [0:inf);   // drain current at the bias point (A)
    parameter real vgs0 = 0.8910;                   // gate-source voltage at the bias point (V)
    parameter real vds0 = 0.9799;                   // drain-source voltage at the bias point (V)
    parameter real gm   = 32.64e-3  from [0:inf);   // transconductance (S)
    parameter real gds  = 1.816e-3  from [0:inf);   // output conductance (S)
    parameter real cgs  = 81.28e-15 from [0:inf);   // gate-source capacitance (F)
    parameter real cgd  = 24.68e-15 from [0:inf);   // gate-drain capacitance (F)
    parameter real rg   = 12.7      from (0:inf);   // series gate resistance (ohm)

    analog begin
        I(gate, gi)   <+ V(gate, gi)/rg;
        I(gi, vss)    <+ ddt(cgs*V(gi, vss));
        I(gi, drain)  <+ ddt(cgd*V(gi, drain));
        I(drain, vss) <+ id0 + gm*(V(gi, vss) - vgs0) + gds*(V(drain, vss) - vds0);
    end
endmodule
