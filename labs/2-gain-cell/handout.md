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
  1 V AC at 1 GHz with the drain AC-grounded; Im(Ig)/w must equal that total within a few percent
  (on the reference device: 102.5 fF from the op against the AC current, see the grade report).

The grader's plot `sweep.png` shows gm, gm/Id and fT = gm/(2 pi Cgg) against VGS for your W/L at
your cell's drain voltage.

## Step 2: submit the cell

One file `gain_cell.sp`:

    .param l_gate_section=...            * series L of one gate-line section (H)
    .subckt gain_cell drain gate vss     * XM1 ... sky130_fd_pr__nfet_01v8 L= W= nf=  (plain numbers)
    .subckt gate_bias vdd bias vss       * the gate bias made on chip from vdd

Names, pins and the instance name `XM1` are fixed. The cell may hold a series gate resistor and a
tap capacitor (cap_mim_m3_1) at its gate pin; the bias must be kit devices only (no ideal sources).
The same refusals as Lab 1 apply (no `.control`, `shell`, analyses, outside includes).

The bench (`benches/op.sp`) places four cells on one drain node fed from vdd through 50 ohm (the
drain termination of the amplifier), gates on your `gate_bias`, and runs at tt, ff and ss, at
1.8 V and 1.62 V, 27 C.

## Checks (`tclsh bin/dalab checks 2`)

| check | what | limit (spec/spec.csv) |
|---|---|---|
| `gain` | 20 log10(n gm Z0/2) from XM1's op gm | 1.8 V: gain row (5 dB); 1.62 V: yield row (4 dB) |
| `current` | supply current of four cells plus bias at 1.8 V | current row (20 mA) |
| `line_l` | l_gate_section against Z0^2 C_tap | `line_l_match` (20 %) |
| `cutoff` | fc of eq. (4) with Lb = l_gate_section/2 and C_tap, over 4 GHz | `fc_ratio` (>= 2.3) |

C_tap is all the capacitance the gate line sees at a tap: the cell's AC gate current at 1 GHz
(device with overlaps, tap capacitor, resistor parasitics). The report also prints Lb of eq. (3)
with the device's Cgs alone, as the brief asks.

### Why Lb = Z0^2 C / 2 and a section of Z0^2 C

Eq. (3) gives Lb = Z0b^2 Cbe / 2. For an L-type section of series L and shunt C, Z0 = sqrt(L/C),
so the section carries L = Z0^2 C = 2 Lb: the Lb of eq. (3) is the arm of the T-section view of the
same line (Fig. 1 of the paper puts a cell between two arms), which matches eq. (6), written for
arms of L/2. The checker therefore compares your section inductance with 2 Lb, and evaluates
eq. (4) with Lb = l_gate_section/2. For a MOS cell Cbe becomes the whole tap capacitance.

### Why a tap capacitor

Without it the line's C is the device's (about 100 fF at W=80), and everything that moves Cgs — a
corner, a mis-sized cell — moves the line impedance. A MiM at each tap makes most of the line's C
from a well-controlled part; the price is a lower cut-off, which the `cutoff` check bounds. The
reference's line keeps its impedance within 16 % of L even with the cell at half width, while its
gain falls below the limit (the planted fault `tests/cases/lab2/half-width`).

## Reference

`ref/gain_cell.sp`: W=80 nf=16 L=0.15, a ~10-ohm poly gate resistor, a 12x12 um MiM tap
(295 fF), a 1:16 mirror bias from a res_high_po; l_gate_section = 1.0 nH. Its report is the one
quoted in `docs/spec-revision.md` (9.65 dB estimate and 17.5 mA at tt).
