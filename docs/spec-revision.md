# Specification table: the Lab 2 milestone (2026-12-16)

The brief lets the table be revised once, at this milestone, from hand analysis. Every row of the
brief's table is kept and every limit is **confirmed unchanged**; the revision column of
`spec/spec.csv` says so row by row. Lab rules (limits the brief does not give) were set at the
same milestone, each with its basis in the `basis` column. After this milestone
`tests/unit/spec_lock.tcl` fails if any limit differs from the value recorded here.

The hand analysis uses the reference gain cell, which is the cell of the signed-off amplifier:
nfet_01v8 L=0.15 W=100 nf=40, a ~13-ohm poly gate resistor, a 1:10 mirror bias from a
res_high_po, four cells on one drain node fed from vdd through the 50-ohm drain termination.
Figures from `tclsh bin/dalab grade 2 labs/2-gain-cell/ref` (seen 2026-12-16):

| condition | gm (mS) | Id (mA) | A = n gm Z0/2 (dB) | supply (mA) |
|---|---|---|---|---|
| tt 1.8 V | 32.64 | 4.100 | 10.28 | 16.78 |
| ff 1.8 V | 35.10 | 4.212 | 10.91 | 17.24 |
| ss 1.8 V | 30.43 | 3.993 | 9.666 | 16.34 |
| tt 1.62 V | 29.76 | 3.381 | 9.472 | - |
| ss 1.62 V | 27.76 | 3.277 | 8.869 | - |

Gate line: the cell's AC gate capacitance at 1 GHz with its drain on Z0/2 (Miller share
included) is 156 fF, plus 57 fF of spiral capacitance to substrate per tap; the declared 0.634 nH
section gives a line impedance of 54.6 ohm and an eq. (4) cut-off of 19.4 GHz.

The signed-off block (`tclsh bin/dalab grade 3 labs/3-amplifier/ref`, 15 conditions at 1.8 V and
40 Monte Carlo seeds at 1.62 V, seen 2026-12-16) then measured: S21 min 6.303 dB worst (ss 125 C),
flatness 0.758 dB worst, S11 -15.05 dB worst, S22 -15.61 dB worst, S12 -26.16 dB worst, supply
17.16 mA worst (ff -40 C), P1dB 2.418 dBm worst (ss 125 C), yield 40 of 40.

## Row by row

- **gain >= 5 dB** — confirmed. Eq. (2) of seed 000 gives 10.3 dB at tt and 8.9 dB at the worst
  corner and supply. The losses the estimate leaves out (gate resistors, spiral series resistance,
  the gate line's own termination) cost about 2.8 dB on this four-stage line (7.48 dB simulated
  at tt), so 5 dB is reachable with margin at every corner. It is not raised: more gain means more
  cell current, against the 20 mA row.
- **flatness <= 1.5 dB** — confirmed. The gate line's eq. (4) cut-off is 4.8 times the 4 GHz band
  edge (the `fc_ratio` rule asks 2.3: the image impedance within 5 % of Z0 at the band edge).
- **S11, S22 <= -10 dB** — confirmed. S11 <= -10 dB is |Gamma| <= 0.316. The res_high_po
  termination moves with its body resistance (277-370 ohm/sq over corners, field notes), about
  +-14 %, which alone gives |Gamma| <= 0.07; the line may take the rest (the `line_l_match` rule:
  |Gamma| <= 0.25, line impedance within 40 % of Z0). The reference line is 9 % high.
- **S12 <= -12 dB** — confirmed. Reverse transmission goes through the cells' Cgd (~20 fF each,
  the op's cgdo); at 4 GHz 4 x w Cgd x Z0/2 = 0.05 (-26 dB) before line phasing.
- **output P1dB >= 0 dBm at 2 GHz** — confirmed. 0 dBm in 50 ohm is 0.316 V peak; the output
  voltage is n i Z0/2, so each stage must swing 3.16 mA peak. The reference Id is 4.1 mA at tt and
  3.28 mA at ss 1.62 V; the drains sit near 0.98 V after the 50-ohm feed, leaving room above
  VDSsat for the 0.32 V swing.
- **current <= 20 mA** — confirmed: 16.8 mA at tt and 17.2 mA at ff for four cells and the bias.
- **area <= 0.9 mm2** — confirmed from a floor-plan estimate: eight met5 spirals of 60-80 um outer
  size, four MiM arrays of 24 x 30 x 30 um (about 0.09 mm2), four cells, terminations and the
  bias fit about 0.5 mm2. Lab 4 measures the drawn area once the block is laid out whole.
- **yield: 95 % of 40 runs keep 4 dB and S11 <= -10 dB at 1.62 V** — confirmed. The worst
  estimate at 1.62 V is 8.9 dB; nfet_01v8 Vth mismatch (sigma 3.36 mV/sqrt(WL), field notes) is
  under 1 mV on a W=100 cell, far below what would move gm by the margin.
- **stability (lab rule): Edwards-Sinsky mu >= 1 from 10 MHz to 100 GHz** — a four-stage line
  oscillated near 57 GHz without gate resistance (field notes). The reference's minimum (1.03)
  sits at 10 MHz, where the DC blocks make the ports nearly lossless reflections and mu tends to 1
  by construction; Rollett K there is 1.7-1.9.

Lab rules set at this milestone: `zin_exact`, `zin_simple`, `z0_iter`, `term_match` (Lab 1),
`line_l_match`, `fc_ratio` (Lab 2), `stability` (Lab 3). A draft of this milestone (same day)
sized the cell W=80 nf=16 with a tap capacitor and held the section inductance to 20 %; it was
replaced before the milestone closed, when the Lab 3 block settled on W=100 nf=40 without tap
capacitors, so that Lab 2's reference is the cell the amplifier uses.

## After the milestone: the reference redesigned, no limit changed (2026-12-16)

The planted half-width fault of Lab 3 must fail the gain row and no other (brief, invariants).
On the first reference it failed `yield` too (4.43 dB at tt, 3.06 dB at ss 125 C, 3.97 dB mean at
tt 1.62 V under mismatch). The limits stay; the reference was resized instead (reasoning and sweeps
in `labs/3-amplifier/design-notes.md`): cells W=120 nf=48, gate resistor ~17 ohm (6 x 5.73 x 0.51),
mirror W=10 nf=4 (a 1:12 four-finger slice) from res_high_po W=1 L=7.1, gate and drain spirals
2.5 turns din 62 (0.908 nH, 73 fF), end sections 1.5 turns din 44 (0.237 nH).

The milestone's hand analysis, redone on the new cell (`tclsh bin/dalab grade 2 labs/2-gain-cell/ref`):

| condition | gm (mS) | Id (mA) | A = n gm Z0/2 (dB) | supply (mA) |
|---|---|---|---|---|
| tt 1.8 V | 36.61 | 4.270 | 11.27 | 17.42 |
| ff 1.8 V | 39.15 | 4.366 | 11.86 | 17.81 |
| ss 1.8 V | 34.25 | 4.174 | 10.69 | 17.03 |
| tt 1.62 V | 33.17 | 3.523 | 10.42 | - |
| ss 1.62 V | 31.08 | 3.430 | 9.85 | - |

Gate line: tap capacitance 183.4 fF plus 73 fF of spiral capacitance; the 0.908 nH section gives
59.5 ohm (19 %, `line_l_match` asks <= 40 %) and an eq. (4) cut-off of 14.75 GHz (3.69 x 4 GHz,
`fc_ratio` asks >= 2.3). Each row's reasoning above holds with these figures: the current stays
under 20 mA with 2.2 mA to spare at ff, P1dB's 3.16 mA peak per stage is below the 3.43 mA at ss
1.62 V, and the estimate at ss 1.62 V (9.85 dB) is far above the yield gain.

Full sign-off of the redesigned block (`make grade LAB=3`): S21 min 7.437 dB worst (ss 125 C),
flatness 0.472 dB, S11 -14.85 dB, S22 -15.65 dB, S12 -24.49 dB, supply 17.57 mA (sf -40 C), P1dB
2.674 dBm (ss 125 C), yield 40 of 40 (S21 min mean 7.97 dB); 121 rows pass.

The `area` row is now measured (Lab 4 part 2): the reference da_amp is 980.6 x 374.0 um,
0.367 mm2, against the 0.9 mm2 limit and the milestone's floor-plan estimate of about 0.5 mm2.
