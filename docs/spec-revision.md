# Specification table: the Lab 2 milestone (2026-12-16)

The brief lets the table be revised once, at this milestone, from hand analysis. Every row of the
brief's table is kept and every limit is **confirmed unchanged**; the revision column of
`spec/spec.csv` says so row by row. After this milestone `tests/unit/spec_lock.tcl` fails if any
limit differs from the value recorded here.

Figures below come from `tclsh bin/dalab grade 2 labs/2-gain-cell/ref` (reference cell
nfet_01v8 L=0.15 W=80 nf=16, 1:16 mirror bias, 50-ohm drain feed; seen 2026-12-16).

| condition | gm (mS) | Id (mA) | A = n gm Z0/2 (dB) | supply (mA) |
|---|---|---|---|---|
| tt 1.8 V | 30.39 | 4.306 | 9.653 | 17.49 |
| ff 1.8 V | 33.94 | 4.553 | 10.61 | 18.5 |
| ss 1.8 V | 28.97 | 4.209 | 9.239 | 17.1 |
| tt 1.62 V | 28.11 | 3.547 | 8.979 | - |
| ss 1.62 V | 26.95 | 3.452 | 8.61 | - |

Line: C_tap (AC gate capacitance of the cell at 1 GHz, device plus 295 fF tap MiM) 396.6 fF;
Z0^2 C_tap = 0.991 nH against the declared 1.0 nH; eq. (4) cut-off 11.3 GHz.

## Row by row

- **gain >= 5 dB** — confirmed. Seed 000 eq. (2) gives 9.65 dB at tt for the reference cell and
  8.6 dB at the worst corner and supply. The losses the estimate leaves out (gate resistors,
  spiral series resistance, the gate line's own termination loss) are of order 2-3 dB on a
  four-stage line, so 5 dB is reachable with margin and is not raised: raising it would push the
  cell current towards the 20 mA row.
- **flatness <= 1.5 dB** — confirmed. The gate line's cut-off by eq. (4) is 2.8 times the 4 GHz
  band edge; the Bragg cut-off is sqrt(2) higher still, so the image impedance is within 5 % of
  Z0 at 4 GHz (the `fc_ratio` row's basis) and the line's loss grows slowly across the band.
- **S11, S22 <= -10 dB** — confirmed. The declared section inductance is within 1 % of Z0^2 C_tap;
  the res_high_po termination moves with its body resistance (277-370 ohm/sq over corners, field
  notes), about +-14 %, which alone gives |Gamma| <= 0.07 (-23 dB). The remaining budget covers
  the discreteness of four sections and the Miller share of Cgd.
- **S12 <= -12 dB** — confirmed. Reverse transmission goes through the cells' Cgd (~20 fF each,
  the op's cgdo); at 4 GHz 4 x w Cgd x Z0/2 = 0.05 (-26 dB) before line phasing.
- **output P1dB >= 0 dBm at 2 GHz** — confirmed. 0 dBm in 50 ohm is 0.316 V peak; the output
  voltage is n i Z0/2, so each stage must swing 3.16 mA peak. The reference Id is 4.3 mA at tt
  and 3.45 mA at ss 1.62 V: class-A clipping starts above 3.16 mA at 1.8 V. The drain sits at
  0.94 V after the 50-ohm feed, leaving ~0.6 V above VDSsat for the 0.32 V swing.
- **current <= 20 mA** — confirmed: 17.5 mA at tt and 18.5 mA at ff for four cells and the bias.
- **area <= 0.9 mm2** — confirmed from a floor-plan estimate: eight met5 spirals of about
  150 um outer size with spacing (~0.3 mm2 in all), four cells, terminations and MiM arrays
  fit about 0.5 mm2. Lab 4 measures the drawn area.
- **yield: 95 % of 40 runs keep 4 dB and S11 <= -10 dB at 1.62 V** — confirmed. The worst
  estimate at 1.62 V is 8.6 dB; nfet_01v8 Vth mismatch (sigma 3.36 mV/sqrt(WL), field notes)
  is about 1 mV on a W=80 cell, far below what would move gm by the 4.6 dB margin.
- **stability (lab rule): Rollett K or mu >= 1 from 10 MHz to 100 GHz** — kept as a lab rule:
  field notes saw a four-stage line oscillate near 57 GHz without gate resistance.

Lab rules added at this milestone (not in the brief, each with its basis in `spec/spec.csv`):
`zin_exact`, `zin_simple`, `z0_iter`, `term_match` (Lab 1), `line_l_match`, `fc_ratio` (Lab 2).
