# Lab 3 reference distributed amplifier: design notes

Files: `ref/da_amp.sp` (`.subckt da_amp in out vdd vss`), `ref/spirals.csv` (line
inductors, turned into subckts by `lib/spiral.tcl`), benches in `benches/` (`sp.sp`,
`p1db.sp`, `mc.sp`). Every figure below comes from ngspice 45 runs of these files with the
kit's spinit as .spiceinit (2026-12, this machine).

## Topology and sizes
- Four common-source `sky130_fd_pr__nfet_01v8`, L=0.15, W=100 (nf=40, 2.5 um fingers), with
  ad/as/pd/ps written for shared-diffusion fingers. Each has a series gate resistor for stability,
  `res_high_po W=5.73 L=0.51 m=8` (~13 ohm by the field-notes formula). It was first drawn at
  L=0.5 (the kit's minimum length); Lab 4 found that the kit generator cannot draw L=0.5 clean on
  the full DRC deck, so the block and every figure of the grader's reports use L=0.51. The
  tables below were taken at L=0.5; the grader's runs at L=0.51 agree to the digits quoted in
  `docs/spec-revision.md`.
- L-type gate line: in -> 44 pF DC block -> Lend -> tap1 -> Lg -> tap2 -> Lg -> tap3 -> Lg -> tap4
  -> 50 ohm (`res_high_po W=5.73 L=1.36 m=3`, 50.0 ohm) -> vbias.
- Drain line: vdd -> 50 ohm termination (same resistor) -> tap1 -> Ld -> tap2 -> Ld -> tap3 -> Ld
  -> tap4 -> Lend -> 44 pF DC block -> out. There is no choke: the supply reaches all drains through the
  drain termination. The gate-to-output path crosses 5 inductors for every stage (k + 5-k).
- Spirals (met5, width 6, spacing 2): Lg 2.5 turns din 44 (0.634 nH, 2.96 ohm, 57 fF);
  Ld 2 turns din 52 (0.490 nH, 2.51 ohm, 50 fF); Lend 1.5 turns din 40 (0.213 nH, 1.41 ohm, 30 fF).
  A shorter end section at each port works like a half section and flattens S21 by about 0.1 dB.
- Gate bias: current mirror. `res_high_po W=1 L=6.2` (about 2.3 kohm) from vdd into a diode-connected
  nfet W=10 nf=5 (1:10 of a cell), node decoupled by 44 pF MiM. The 50 ohm gate termination returns to
  this node. Stage current is about 4.0 mA, total 16.6 mA at tt 27C 1.8 V.
- Supply decoupling: 44 pF MiM. All MiM are `cap_mim_m3_1 W=30 L=30 MF=24 m=24` (4 arrays, about 0.09 mm2
  with spacing).
- DC volts: drain line = 1.8 - 16.6 mA x 50 ohm = about 0.97 V. Vgs is about 0.84 V. At 1.62 V the
  mirror current falls (13.7 mA) and the drains sit near 0.94 V, so the cells stay saturated.
- Tap capacitance: drain taps carry no added MiM. Sweeps showed that any drain MiM makes the drain
  line slower than the gate line and steepens the S21 roll-off (cd 0 -> 11 um MiM: flatness 0.9 -> 1.9 dB).
  Gate taps carry no MiM either (a 2x2 um 9 fF trim cap moved S21 by < 0.1 dB). Moving W from 120 to 100
  cut the S21 roll-off from about 1.2 dB to 0.7 dB at about 0.5 dB less gain.

## Half-width variant (tests/cases/lab3/half-width)
Hand budget: A = n gm Z0/2. The cells share one gate bias voltage (the mirror reference is not a
gain cell), so halving W halves each cell's current and gm: A drops by about 6 dB. Measured: 7.5 -> 3.7 dB
S21 min, which fails the 5 dB row by 1.3 dB. Halving W also removes roughly 40 fF of Cgs and 12 fF of Cgd
per gate tap, out of about 190 fF (Cgs ~80, Miller Cgd ~50, spiral Csub ~55). The gate line impedance
rises from about 50 to about 57 ohm and the cut-off moves up. Line delay and match change little, and the
lower gm makes the lines less loaded: S11 -16.7, S22 -16.6, flatness 0.22, S12 -31, K 1.87, Idd 9.7 mA all
pass. The grader must not count the lower Idd as a failure: it is only a maximum.
**It also fails P1dB: -0.43 dBm against the 0 dBm limit.** Output compression here is set by the cell
current (0 dBm needs about 3.2 mA peak per stage), and the half-width cells run at about 2.3 mA.
Raising the reference current so the half-width cells reach 0 dBm (Rref L=5.2: half-width P1dB +0.13 dBm)
puts the full design at 18.1 mA and leaves no Idd margin at the corners, so I kept 16.6 mA.
The case fails `gain` and, marginally, `p1db`.

## Other planted cases (tt 27C 1.8 V)
| case | change | fails | other figures |
|---|---|---|---|
| half-width | cells W=50 nf=20 | gain 3.72 dB, p1db -0.43 dBm | Idd 9.7, S11 -16.7, S22 -16.6, flat 0.22, K 1.87 |
| wrong-term | drain termination m=8 (~18.8 ohm) | s22 -9.32 dB | S21 min 5.17 (0.17 dB margin), Idd 19.69 (0.31 mA margin), flat 1.36, P1dB 1.76 |
| no-dc-block | output DC block removed | idd 23.7 mA, p1db -0.34 dBm | S21 min 6.40, S22 -17.6, S11 -15.5, K 1.96 |

- A 100 ohm drain termination does NOT fail S22 (S22 -17.0). It drops the drains to ~0.5 V (Idd 13.2 mA) and costs P1dB
  (-0.69 dBm) and flatness. A 25 ohm termination gives S22 -11.4 (pass). Only values of about 19 ohm and
  below fail S22, and those push Idd toward 20 mA (output resistance of the cells), so the wrong-term
  case is thin on both sides.
- With no choke, an *opened* drain termination (brief's layout fault) removes the supply from every drain.
  Idd, gain, S22 and P1dB all fail, not S22 alone.
- Removing the input DC block shorts the gate bias into the 50 ohm source: Idd 0.7 mA, S21 -42 dB.

## Results of the reference (ngspice 45, figures as printed)
Idd in mA, P1dB output in dBm, times in s (wall, run 15 at a time on 8 cores; alone: sp ~4.1 s,
p1db ~8.7 s, of which ~3.5 s is loading the library).
```
corner     T   VDD | s21min s21max  flat    s11    s22    s12  Kmin mu_min    Idd  P1dBo |  t_sp  t_p1
ff     -40   1.8 |   8.45   9.15  0.69 -15.49 -15.61 -26.93  1.68 1.030  17.16   3.25 |   4.5  15.5
ff     125   1.8 |   7.04   7.80  0.76 -15.05 -18.66 -26.16  1.85 1.033  16.53   2.68 |   4.4  15.1
ff      27   1.8 |   7.82   8.51  0.70 -15.39 -16.78 -26.61  1.75 1.031  17.02   3.00 |   4.5  15.0
ff      27  1.62 |   7.23   7.89  0.65 -15.45 -17.76 -26.40  1.80 1.032  14.11   1.93 |   3.9   8.9
fs     -40   1.8 |   8.13   8.81  0.68 -15.59 -16.97 -26.94  1.69 1.031  16.30   3.12 |   4.3   8.8
fs     125   1.8 |   6.60   7.34  0.74 -15.14 -20.55 -26.22  1.89 1.035  15.72   2.44 |   4.2   8.7
fs      27   1.8 |   7.38   8.06  0.68 -15.49 -18.34 -26.64  1.78 1.033  16.18   2.92 |   4.3   8.8
sf     -40   1.8 |   8.30   8.95  0.65 -15.57 -16.67 -26.98  1.72 1.031  17.14   3.34 |   4.2   9.3
sf     125   1.8 |   6.83   7.53  0.71 -15.12 -19.99 -26.24  1.88 1.034  16.53   2.54 |   4.2   9.1
sf      27   1.8 |   7.57   8.22  0.65 -15.47 -17.94 -26.67  1.80 1.032  17.02   3.09 |   4.3   9.4
ss     -40   1.8 |   7.99   8.63  0.64 -15.66 -18.12 -27.02  1.73 1.032  16.30   3.19 |   4.0   8.7
ss     125   1.8 |   6.30   6.99  0.68 -15.22 -21.99 -26.33  1.95 1.036  15.75   2.42 |   4.1   8.8
ss      27   1.8 |   7.13   7.76  0.63 -15.57 -19.58 -26.73  1.83 1.034  16.19   2.99 |   4.1   8.9
ss      27  1.62 |   6.53   7.11  0.59 -15.63 -20.62 -26.57  1.89 1.034  13.30   1.92 |   4.0   8.7
tt     -40   1.8 |   8.22   8.88  0.67 -15.58 -16.83 -26.96  1.70 1.031  16.72   3.24 |   4.1  16.2
tt     125   1.8 |   6.72   7.44  0.72 -15.13 -20.30 -26.23  1.89 1.034  16.13   2.50 |   4.1  15.6
tt      27   1.8 |   7.48   8.14  0.66 -15.48 -18.16 -26.65  1.78 1.032  16.60   3.01 |   4.3  15.4
tt      27  1.62 |   6.89   7.51  0.62 -15.54 -19.17 -26.47  1.84 1.033  13.70   1.90 |   4.0   8.8
MC tt_mm 1.62V: 40/40 pass (S21>=4, S11<=-10); worst s21_min 6.79, worst s11_max -15.39; time 4.7 s
```
Worst cases: S21 min 6.30 dB (ss 125C), flatness 0.76 dB (ff 125C), S11 -15.05, S22 -15.61, S12 -26.2,
Idd 17.16 mA (ff -40C), P1dB 1.90 dBm (tt 1.62 V), K min 1.68. mu_min of about 1.03 occurs at 10 MHz, where
the DC blocks make S11 approach 1; mu stays above 1. MC: 40 seeds at tt_mm 1.62 V in 4.7 s, spread of
S21 min 6.79-7.01 dB.

## P1dB bench accuracy (step/window check, tt 27C 1.8 V)
| tstep / run / DFT window | P1dB out | gain_ss | time |
|---|---|---|---|
| 2 ps / 10 ns / 6-10 ns (bench) | 3.007 dBm | 7.93 dB | 8.7 s |
| 1 ps / 10 ns / 6-10 ns | 3.014 dBm | 7.93 dB | 24.7 s |
| 1 ps / 20 ns / 16-20 ns | 2.965 dBm | 7.93 dB | 34.8 s |
Halving the step moves P1dB by 0.007 dB (< 0.05 dB). A later window moves it by 0.04 dB, from slow
bias/DC-block settling (44 pF x 50-100 ohm). The half-width case gives -0.430 (1 ps) against -0.43 (2 ps).
The sweep covers -30 ... +12 dBm available power. gain_ss is taken at -30 dBm. P1dB is interpolated
linearly between the two sweep points that bracket the gain_ss - 1 dB crossing.
