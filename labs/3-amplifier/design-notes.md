# Lab 3 reference distributed amplifier: design notes

Files: `ref/da_amp.sp` (`.subckt da_amp in out vdd vss`), `ref/spirals.csv` (line
inductors, turned into subckts by `lib/spiral.tcl`), benches in `benches/` (`corner.sp`,
`p1db.ctl`, `mc.sp`). Every figure below comes from ngspice 45 runs of these files with the
kit's spinit as .spiceinit (2026-12, this machine).

## Topology and sizes
- Four common-source `sky130_fd_pr__nfet_01v8`, L=0.15, W=120 (nf=48, 2.5 um fingers), with
  ad/as/pd/ps written for shared-diffusion fingers. Each has a series gate resistor for stability,
  `res_high_po W=5.73 L=0.51 m=6` (~17 ohm by the field-notes formula; L=0.51 because the kit
  generator cannot draw L=0.5 clean on the full DRC deck, found in Lab 4).
- L-type gate line: in -> 44 pF DC block -> Lend -> tap1 -> Lg -> tap2 -> Lg -> tap3 -> Lg -> tap4
  -> 50 ohm (`res_high_po W=5.73 L=1.36 m=3`, 50.0 ohm) -> vbias.
- Drain line: vdd -> 50 ohm termination (same resistor) -> tap1 -> Ld -> tap2 -> Ld -> tap3 -> Ld
  -> tap4 -> Lend -> 44 pF DC block -> out. There is no choke: the supply reaches all drains through the
  drain termination. The gate-to-output path crosses 5 inductors for every stage (k + 5-k).
- Spirals (met5, width 6, spacing 2): Lg = Ld 2.5 turns din 62 (0.908 nH, 3.83 ohm, 73 fF);
  Lend 1.5 turns din 44 (0.237 nH, 1.53 ohm, 33 fF). Gate and drain use the same spiral so the two
  lines' section delays stay close (see the sweep below).
- Gate bias: current mirror. `res_high_po W=1 L=7.1` (about 2.7 kohm) from vdd into a diode-connected
  nfet W=10 nf=4: four 2.5-um fingers, a slice of the cell (1:12), so it tracks the cell's finger
  geometry. The node is decoupled by 44 pF MiM and the 50 ohm gate termination returns to it.
  Stage current is about 4.1-4.3 mA, total 17.1 mA at tt 27C 1.8 V.
- Supply decoupling: 44 pF MiM. All MiM are `cap_mim_m3_1 W=30 L=30 MF=24 m=24`.
- DC volts: drain line = 1.8 - 17.1 mA x 50 ohm = about 0.95 V; Vgs is about 0.875 V.

## Why this size: the half-width fault must fail gain and nothing else
The first signed-off cell (W=100 nf=40, 13 ohm gate resistor, spirals 0.634/0.490/0.213 nH) met every
row with S21 min 6.30 dB at ss 125C, but its half-width variant failed `yield` besides `gain`:
4.43 dB at tt, 3.06 dB at ss 125C, and 3.97 dB mean at tt 1.62 V under mismatch (20 % yield).
Hand reasoning for the window. The planted cell keeps its current (the mirror slice is halved
with it), so gm ~ sqrt(W Id) falls by sqrt(2): -3 dB of S21. Measured spreads of the half-width
block: ss 125C sits 1.3-1.4 dB below tt 27C at 1.8 V, and tt 1.62 V sits about 0.5 dB below tt
1.8 V; the mismatch sigma is 0.04 dB. The fault fails `gain` alone when its tt 1.8 V S21 lies
between 4.0 + 0.5 + 3 x 0.04 = 4.6 dB (yield kept) and 5 + 1.35 = 6.35 dB (ss 125C below 5 dB);
aim for the middle, about 5.5 dB, i.e. a reference near 8.5 dB at tt instead of 7.5 dB.
+1 dB at the same current asks W up by 10^(1/10) = 1.26 (gm ~ sqrt(W) in strong inversion),
and more C per tap asks the spirals up. Sweeps (quick form, tt 27C):

| cells | Rg | Lg / Ld (nH) | S21 min | flatness | note |
|---|---|---|---|---|---|
| W=100 nf=40 | 13 | 0.634 / 0.490 | 7.48 | 0.66 | first sign-off |
| W=140 nf=56 | 13 | 0.723 / 0.573 | 8.14 | 1.38 | droop: both lines too short for the larger C |
| W=140 nf=56 | 13 | 0.815 / 0.815 | 8.62 | 0.88 | |
| W=140 nf=56 | 13 | 0.908 / 0.908 | 8.85 | 0.64 | half-width fails stability at ff -40C (mu 0.72) |
| W=120 nf=48 | 13 | 0.908 / 0.908 | 8.65 | 0.26 | half-width K 0.80 at ff -40C |
| W=120 nf=48 | 17 | 0.908 / 0.908 | 8.58 | 0.33 | chosen |

With W=120 the half-width block measures 5.50 dB at tt 27C and 4.19 dB at ss 125C (gain fails at
every 125C corner), yield 40 of 40 at tt 1.62 V (S21 min mean 5.0 dB), S11 -12.5 dB, S22 -11.2 dB
worst, mu >= 1.029 (full sign-off of the case, 117 of 121 rows pass, only `gain` fails).
The line is now 59.5 ohm by Lab 2's check (19 %, limit 40 %), and the half-width cell lifts it to
about 74 ohm: S11 and S22 keep 1.2-2.5 dB of margin because the 50-ohm terminations and the end
sections, not the line alone, set the match at the band edges.

## Other planted cases (quick form)
| case | change | fails | figures |
|---|---|---|---|
| output-pad-cap | 0.8 pF MiM from out to vss | s22 | S22 -8.28 (tt), -7.55 (ss 125C) |
| no-gate-resistor | the four gate resistors left out | stability | mu -2.45 (tt) |
| bias-resistor-short | Rref L 7.1 -> 4.4 um | current | 21.54 mA (tt), 21.72 (ff -40C) |

Faults tried and not planted, because they do not fail one row (quick form, this design):
- Drain termination 25 ohm (m=6): S22 still -11.6 dB at tt; only current fails (20.95 mA at ff -40C).
  33 ohm (m=4) passes everything (S22 -14 dB). The output looks into the drain line, whose impedance
  the cells and spirals set; a wrong far-end termination shows mostly in the DC feed it also is.
- Gate termination 100 ohm: S11 -7.8 dB, flatness 1.85 dB and yield 0 % fail together; 25 ohm:
  flatness 1.9 dB and gain at ss 125C. A gate-side match fault always fails `yield` with `s11`,
  because the yield row holds S11 <= -10 dB too.
- Output DC block removed: current 23.4 mA and P1dB -0.53 dBm (tt) fail together (the output port's
  50 ohm loads the drains at DC).
- Input DC block removed: the port shorts the gate bias; S21 -40.8 dB, current 0.64 mA.
- With no choke, an *opened* drain termination (the brief's layout fault) removes the supply from
  every drain: current, gain, S22 and P1dB all fail, not S22 alone.

## Results of the reference (full sign-off, `make grade LAB=3`)
Figures as printed in `build/grade/lab3/report.tsv` (19 ngspice runs on 8 cores, 101.5 s wall in a
later run with the same figures); mu is the Edwards-Sinsky minimum 10 MHz-100 GHz, Idd in mA, P1dB
output in dBm.
```
condition         s21min   flat     s11     s22     s12     mu    Idd   P1dB
ff -40C 1.8 V      9.496 0.3508  -15.38  -15.65  -25.22  1.031  17.55  3.496
ff 125C 1.8 V      7.991  0.472  -14.85  -16.24  -24.49  1.034  16.98  2.882
ff 27C 1.8 V       8.844 0.3719  -15.25  -15.92  -24.91  1.032  17.45  3.235
fs -40C 1.8 V      9.224 0.3305  -15.49  -16.44  -25.21  1.032  16.75  3.436
fs 125C 1.8 V      7.654 0.4507  -14.95   -16.9  -24.53  1.036  16.31  2.732
fs 27C 1.8 V       8.486 0.3453  -15.36  -16.62  -24.92  1.034   16.7  3.163
sf -40C 1.8 V      9.374   0.31  -15.47  -15.72  -25.27  1.032  17.57  3.571
sf 125C 1.8 V      7.869 0.4286  -14.92  -16.04  -24.57  1.035  17.11  2.703
sf 27C 1.8 V       8.659 0.3244  -15.33  -15.84  -24.97  1.033  17.53  3.239
ss -40C 1.8 V      9.126  0.291  -15.57  -16.39  -25.28  1.034  16.78  3.449
ss 125C 1.8 V      7.437 0.3972  -15.02  -16.52  -24.64  1.037  16.43  2.674
ss 27C 1.8 V       8.282 0.2954  -15.44  -16.38     -25  1.035  16.77  3.222
tt -40C 1.8 V      9.303 0.3197  -15.48  -16.09  -25.24  1.032  17.16  3.511
tt 125C 1.8 V      7.766 0.4392  -14.93  -16.48  -24.55  1.036  16.71  2.723
tt 27C 1.8 V       8.576 0.3344  -15.35  -16.24  -24.94  1.034  17.12  3.209
MC tt_mm 1.62 V: 40/40 pass (S21 >= 4 dB, S11 <= -10 dB); S21 min mean 7.972 dB, sigma 0.054 dB;
S11 max mean -15.39 dB, sigma 0.073 dB
```
Worst cases: S21 min 7.437 dB (ss 125C, margin 2.44 dB), flatness 0.472 dB (ff 125C), S11 -14.85 dB
(ff 125C), S22 -15.65 dB (ff -40C), S12 -24.49 dB, Idd 17.57 mA (sf -40C, margin 2.43 mA), P1dB 2.674 dBm
(ss 125C). mu_min of about 1.03 occurs at 10 MHz, where the DC blocks make S11 approach 1; Rollett K
there is 1.25-1.47 on the quick corners.

## P1dB bench accuracy (step/window check, tt 27C 1.8 V)
| tstep / run / DFT window | P1dB out tt 27C | P1dB out ss 125C |
|---|---|---|
| 2 ps / 10 ns / 6-10 ns (bench) | 3.209 dBm | 2.674 dBm |
| 1 ps / 10 ns / 6-10 ns | 3.212 dBm | 2.677 dBm |
Halving the step moves P1dB by 0.003 dB (< 0.05 dB; the first design moved 0.007 dB). On the first
design a later window (1 ps / 20 ns / 16-20 ns) moved it by 0.04 dB, from slow bias/DC-block
settling (44 pF x 50-100 ohm).
The sweep covers -30 ... +12 dBm available power. gain_ss is taken at -30 dBm. P1dB is interpolated
linearly between the two sweep points that bracket the gain_ss - 1 dB crossing.
