# Lab 1: lumped lines — L- and T-type sections against the closed forms

A distributed amplifier's gate and drain lines are artificial transmission lines: series
inductors with the gain cells' capacitances as the shunt elements. Seed 000 (Xu et al., in
`../shared/seeds/000_486a33cdda500027.txt`) compares one L-type section (its Fig. 4) with one
T-type section (Fig. 5), each ending in a resistive load, and argues from equations (9) and (10)
that the L-type input impedance moves less with frequency. In this lab you build both sections
in SPICE and the checker holds ngspice's `.ac` input impedance against equations (5) to (10).

## What you submit

One file, `sections.sp` (a folder holding it, or the file itself), with:

    .param l_sec=...  c_sec=...  r_shunt=...  r_load=...
    .subckt l_section in out vss   * shunt c_sec || r_shunt at `in`, series l_sec from in to out
    .subckt t_section in out vss   * series l_sec, shunt c_sec || r_shunt, series l_sec
    .subckt l_line in vss          * l_section ending in r_load
    .subckt t_line in vss          * t_section ending in r_load

Names and pin order are fixed. Element values must come from the four parameters (plain numbers
with SPICE suffixes: `150p`, `60f`, `44k`). `c_sec` is the gain cell's gate capacitance (Lab 2
measures it; take 50-100 fF), `r_shunt` the cell's input loss as a parallel resistance, `r_load`
the absorbing load. Ideal R, L and C are right here: this lab is about the lines, not the parts.

Not allowed in the deck (the grader refuses it, naming the line): `.control`/`.endc`, `shell`,
analyses and output statements (`.ac`, `.tran`, `.meas`, ...), `.end`, loading the model library
(the bench loads it once per corner), and `.include`/`.lib` of anything outside the kit and the lab.

## What the checker does

`tclsh bin/dalab grade 1 SUBMISSION` (the list: `tclsh bin/dalab checks 1`). The bench
(`benches/zin.sp`) drives each terminated section with a 1 A AC current, so the node voltage
is Zin, and measures each bare section's two-port with port 2 open and shorted (its ABCD matrix,
hence its iterative impedance). The grid runs from 100 MHz to three times the L-section cut-off.
Limits are rows of `spec/spec.csv` (`zin_exact`, `zin_simple`, `z0_iter`, `term_match`).

| check | rows |
|---|---|
| `L_section` | Zin vs exact (7) on the whole grid; vs simplified (9) for f <= f0/5; iterative impedance vs (5) below 0.9 of the cut-off |
| `T_section` | the same with (8), (10) and (6) |
| `L_flatter` | max over f <= f0/5 of \|Zin(f) - Zin(fmin)\|, L-section against T-section; the L must move less |
| `termination` | \|r_load - sqrt(l_sec/c_sec)\| / sqrt(l_sec/c_sec) |

Here f0 = 1/(2 pi sqrt(LC)): the paper's condition for (9)/(10) is w << 1/sqrt(LC); the dropped
term is of order (f/f0)^2, 4 % at f0/5, hence the 5 % limit there. The exact forms are algebra,
so only solver precision (0.5 %) is allowed. A plot `zin.png` shows |Zin| and phase of both
sections: simulation as points, (7)/(8) as lines, (9)/(10) dashed.

## Reading the paper's equations: what the lab corrects

1. **(7) and (8) as printed are garbled**: the fraction bars are misplaced. Read (7) as the
   admittance sum it prints, Zin = 1/(jwC + 1/r + 1/(jwL + R)), which expands to
   (jwLr + Rr)/(-w^2 LrC + jwRrC + r + jwL + R); (8) is jwL plus that. (9) follows from (7)
   by dropping -w^2 LrC in the denominator, and (10) from (8) by dropping it and also
   -w^2 LRrC in the numerator. The checker uses these forms.
2. **Which end (5) looks from.** (5), jwL/2 + sqrt(...), is the iterative impedance seen from the
   *series-inductor* end of the L section. Fig. 4 drives the section at its *shunt* end, where the
   iterative impedance is -jwL/2 + sqrt(...). The checker grades the shunt-end form at port 1 and
   prints, beside it, how far the printed form is from port 1 (far) and from port 2 (it holds).
3. **(6) does not describe the section of (8).** (6) is the image impedance of a T whose arms are
   L/2 each (total series L); the section of (8) and (10) has arms of L each (total 2L). The lab's
   T section follows (8)/(10) and is checked against (6) with L replaced by 2L; the deviation of
   (6) as printed is shown in the report.
4. **What "L moves less" rests on.** With r_load = sqrt(L/C) the L section's first-order terms
   cancel (L = R^2 C), which is why it stays flat. Two things to try and discuss in your report:
   - a load that is not sqrt(L/C): with r_load = 75 ohm on the reference values the L section
     moved 11.9 ohm and the T 2.6 ohm (a run of the grader on such a deck);
   - a T section with arms of L/2 (the same total inductance as the L section): the closed forms
     give it less movement than the L section below 10 GHz. The paper's comparison is between
     sections of different total inductance.

## The reference submission

`ref/sections.sp`: c_sec = 60 fF (nfet_01v8, L = 0.15 um, W = 80 um near 2-3 mA; field notes),
l_sec = 50^2 x 60 fF = 150 pH, r_shunt = 44 kohm (a 10-ohm gate resistor in series with 60 fF,
seen as a parallel resistance at 4 GHz), r_load = 50 ohm. It passes at tt, ff and ss; ideal
elements do not move with the model corner, so the three runs agree.
