# Lab 2: the gain cell — operating point, gain budget and the line it sets

The amplifier of seed 000 has four common-source stages on matched gate and drain lines. Here you
size one stage in SKY130 (nfet_01v8) and its on-chip gate bias, and the checker holds the cell
against the hand budget of eq. (2), A = n gm Z0 / 2 with n = 4 and Z0 = 50 ohm (the brief: about
17.8 mS per stage for 5 dB), against eq. (3) for the line inductance and eq. (4) for its cut-off.

## Step 1: sweep the operating point by script

Write an ngspice control script (your own, not submitted) that loads the models once
(`.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt`, with the kit's
`libs.tech/ngspice/spinit` copied as `.spiceinit` beside the deck) and sweeps VGS, VDS, W, nf and L.
Things that cost hours if you do not know them:
- `W` is the total width; the model bin follows W/nf, so W=80 nf=16 (5 um fingers) and W=80 nf=4
  are different devices.
- Capacitances read zero inside a `dc` sweep: loop `alter` + `op` instead (`foreach vg 0.7 0.8 ...`).
- BSIM4's op `cgs` is negative and leaves out the overlap. **Cgs = -cgs + cgso**, and likewise
  Cgd = -cgd + cgdo; the gate's total is cgg + cgso + cgdo + cgbo. Check it: drive the gate with
  1 V AC at 1 GHz with the drain AC-grounded; Im(Ig)/w must equal that total. The grader's bench
  does this on a bare copy of your XM1 and prints both (reference: 126.4 fF from the op against
  125.2 fF from the AC current, +1.0 %). Drive the whole cell instead and you also see the gate
  resistor's own capacitance to substrate (about 11 fF on the reference).

The grader's plot `sweep.png` shows gm, gm/Id and fT = gm/(2 pi Cgg) against VGS for your W/L at
your cell's drain voltage.

## Step 2: submit the cell

One file `gain_cell.sp`:

    .param l_gate_section=...  c_line_extra=...   * series L of one gate-line section (H);
                                                   * fixed shunt C per tap besides the cell (F, optional)
    .subckt gain_cell drain gate vss     * XM1 ... sky130_fd_pr__nfet_01v8 L= W= nf=  (plain numbers)
    .subckt gate_bias vdd bias vss       * the gate bias made on chip from vdd

Names, pins and the instance name `XM1` are fixed. The cell may hold a series gate resistor (and a
tap capacitor if you want one); the bias must be kit devices only (no ideal sources).
`c_line_extra` is what else hangs on the line at each tap: the spirals' capacitance to substrate
(Lab 3's spiral model gives it), pads. The same refusals as Lab 1 apply (no `.control`, `shell`,
analyses, outside includes).

The bench (`benches/op.sp`) places four cells on one drain node fed from vdd through 50 ohm (the
drain termination of the amplifier), gates on your `gate_bias`, and runs at tt, ff and ss, at
1.8 V and 1.62 V, 27 C. A copy of the cell, at the same DC, is driven at its gate by 1 V AC at
1 GHz with its drain on 25 ohm (Z0/2: the drain line seen both ways): its gate current gives
C_tap, the capacitance the gate line sees at a tap, the Miller share of Cgd included.

## Checks (`tclsh bin/dalab checks 2`)

| check | what | limit (spec/spec.csv) |
|---|---|---|
| `gain` | 20 log10(n gm Z0/2) from XM1's op gm | 1.8 V: gain row (5 dB); 1.62 V: yield row (4 dB) |
| `current` | supply current of four cells plus bias at 1.8 V | current row (20 mA) |
| `line_l` | line impedance sqrt(l_gate_section / (C_tap + c_line_extra)) against Z0 | `line_l_match` (40 %) |
| `cutoff` | fc of eq. (4) with Lb = l_gate_section/2 and C = C_tap + c_line_extra, over 4 GHz | `fc_ratio` (>= 2.3) |

The report also prints Lb of eq. (3) with the device's Cgs alone, as the brief asks, and the
inductance Z0^2 C your line would need.

### Why Lb = Z0^2 C / 2 and a section of Z0^2 C

Eq. (3) gives Lb = Z0b^2 Cbe / 2. For an L-type section of series L and shunt C, Z0 = sqrt(L/C),
so the section carries L = Z0^2 C = 2 Lb: the Lb of eq. (3) is the arm of the T-section view of the
same line (Fig. 1 of the paper puts a cell between two arms), which matches eq. (6), written for
arms of L/2. The checker therefore compares your section with Z0^2 C, and evaluates eq. (4) with
Lb = l_gate_section/2. For a MOS cell Cbe becomes the whole tap capacitance, and the Miller share
of Cgd is not small: on the reference cell the op's Cgs is 97 fF while the line sees 183 fF.

### Why 40 %

S11 <= -10 dB is |Gamma| <= 0.316. The poly termination spreads about +-14 % over corners
(|Gamma| 0.07); the line may take the rest, |Gamma| <= 0.25, which is a line impedance between
0.6 and 1.67 times Z0. The planted fault `tests/cases/lab2/half-width` shows the other side: a cell
at half width on the reference's spiral lifts the line to 74 ohm (49 %), and this check catches
it. Its gain estimate (6.1 dB at tt, 5.4 dB at ss) still clears the gain row, because the
estimate leaves out the line losses (about 3 dB on this block); Lab 3, which simulates the
block, fails the same cell on gain. The gain row's own planted fault is `starved-bias`
(reference resistor 8x too long: 4.2 dB at tt).

## Reference

`ref/gain_cell.sp` is the gain cell of the Lab 3 amplifier: W=120 nf=48 L=0.15, a ~17-ohm poly
gate resistor, a 1:12 mirror bias (a four-finger slice of the cell) fed by a res_high_po,
l_gate_section = 0.908 nH (the gate spiral `lg` of `labs/3-amplifier/ref/spirals.csv`) and
c_line_extra = 73 fF (that spiral's capacitance to substrate). Its report: 11.27 dB estimate
and 17.42 mA at tt; line impedance 59.5 ohm (19 %); eq. (4) cut-off 14.75 GHz (3.69 x 4 GHz).
The milestone in `docs/spec-revision.md` was taken on the first cell (W=100 nf=40, 10.28 dB);
the redesign that followed is recorded there too.
