// da_amp -- behavioural model of the Lab 3 reference distributed amplifier
// (labs/3-amplifier/ref/da_amp.sp, `.subckt da_amp in out vdd vss`).
//
// What it models (tt 27C 1.8 V, 50-ohm system):
//   * input: 50 ohm resistive to vss (S11 -> -inf; the transistor level has -15.4 dB);
//   * output: Thevenin source 2*vo behind 50 ohm (S22 -> -inf; transistor level -16.2 dB),
//     so that into a 50-ohm load v(out) = vo;
//   * small-signal gain gain_db at low frequency, a first-order roll-off at fc
//     (one pole on the input signal), then soft compression: vo = vsat*tanh(a*vf/vsat),
//     vsat set so the output 1-dB compression point is op1db_dbm;
//   * supply current idd drawn from vdd to vss (constant above ~0.3 V, tanh turn-on).
// What it does not model: reverse isolation (S12 = 0; 24.9 dB at transistor level),
// noise, the input/output DC blocks (in and out are DC-coupled to 50 ohm here), group
// delay of the lines, corners, temperature and supply dependence of the gain.
//
// Parameter values: fitted to `tclsh bin/dalab grade 3 labs/3-amplifier/ref --quick
// --out build/views-lab3` (tt 27C 1.8 V): S21 8.760 dB at 2.005 GHz and 8.578 dB (the
// 3.965 GHz sample, taken as 4 GHz; sp_tt_27C_1.8_V.dat) -> first-order fit gain_db 8.825, fc 16.39 GHz;
// output P1dB 3.209 dBm at 2 GHz (report.txt, p1db row); current 17.12 mA.
// See views/README.md.
`include "constants.vams"
`include "disciplines.vams"

module da_amp(in, out, vdd, vss);
    inout in, out, vdd, vss;
    electrical in, out, vdd, vss;
    electrical nf, nth;

    parameter real gain_db   = 8.825   from (-40:60);     // low-frequency S21 (dB)
    parameter real fc        = 16.39e9 from (0:inf);      // first-order roll-off corner (Hz)
    parameter real op1db_dbm = 3.209   from (-40:40);     // output 1-dB compression (dBm, 50 ohm)
    parameter real idd       = 17.12e-3 from [0:inf);      // supply current (A)
    parameter real rin       = 50.0    from (0:inf);      // input resistance (ohm)
    parameter real rout      = 50.0    from (0:inf);      // output resistance (ohm)
    parameter real z0        = 50.0    from (0:inf);      // system impedance for op1db (ohm)

    // fundamental of tanh(x sin t) at the input amplitude x1 where it is 1 dB below x:
    // x1 = 0.712697, F(x1) = 0.635192 (numerical, see views/README.md)
    real a, vo1, vsat, vf;

    analog begin
        a    = pow(10.0, gain_db/20.0);
        vo1  = sqrt(2.0*z0*1e-3*pow(10.0, op1db_dbm/10.0));  // output peak voltage at P1dB
        vsat = vo1/0.635192;

        // input termination
        I(in, vss) <+ V(in, vss)/rin;

        // one-pole roll-off on an internal node: v(nf) + tau dv(nf)/dt = v(in)
        I(nf, vss) <+ V(nf, vss) - V(in, vss);
        I(nf, vss) <+ ddt(V(nf, vss)/(2.0*`M_PI*fc));
        vf = V(nf, vss);

        // compressing Thevenin output: 2*vo behind rout gives vo into a matched load
        V(nth, vss) <+ 2.0*vsat*tanh(a*vf/vsat);
        I(nth, out) <+ V(nth, out)/rout;

        // supply current
        I(vdd, vss) <+ idd*tanh(V(vdd, vss)/0.1);
    end
endmodule
