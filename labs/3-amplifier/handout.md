# Lab 3: the four-stage distributed amplifier

You now build the whole block of seed 000's Fig. 1 in SKY130: four common-source nfet_01v8
stages on matched L-type gate and drain lines, with everything a tape-out needs around them. The
checker runs S-parameter, stability and compression benches at every process corner and
temperature, and a mismatch Monte Carlo at the low supply, and holds every figure against the
specification table (`tclsh bin/dalab spec`).

## What you submit

A folder with two files.

`da_amp.sp` with `.subckt da_amp in out vdd vss` exactly. The test bench supplies only vdd, vss
and two 50-ohm ports, so everything else is inside, and it is all kit devices or spirals:
- terminations `sky130_fd_pr__res_high_po` in the generic form (`W= L= mult= m=`; the fixed-width
  wrappers ignore `m`), DC blocks and decoupling `sky130_fd_pr__cap_mim_m3_1` (30 um a side at
  most, `MF=`/`m=` for arrays), gain cells `sky130_fd_pr__nfet_01v8`;
- the gate bias made on chip from vdd; the drain line fed from vdd through its own 50-ohm
  termination (no choke), with MiM decoupling;
- line inductors as `Xname a b vss spiral_<name>`: the grader writes those subcircuits from your
  `spirals.csv` with the lab's spiral model (`lib/spiral.tcl`: modified-Wheeler inductance, series
  R from the metal's sheet resistance and path length, capacitance to substrate from the drawn
  area). Do not include them yourself.

Any ideal element (`R`, `C`, `L`, sources, controlled sources) inside `da_amp` is refused with its
line named. The refusals of Lab 1 apply too (no `.control`, `shell`, analyses, outside includes).

`spirals.csv` with the header `name,turns,width,spacing,din,metal` (um; metal met5 or met4), one
row per distinct spiral. Lab 4 draws these same spirals and checks the drawing against this table.

## What the checker runs

| bench | what |
|---|---|
| `benches/corner.sp` | one ngspice run per condition, the kit loaded once: `op` (supply current), `sp` 0.5-4 GHz (S21 min, flatness, S11, S22, S12), `sp` 10 MHz-100 GHz (Rollett K, Edwards-Sinsky mu), and, where asked, the 2 GHz compression sweep (`benches/p1db.ctl`) |
| `benches/mc.sp` | `tt_mm` at 1.62 V: `setseed k` + `reset` for seeds 1..N, `sp` 0.5-4 GHz each |

Conditions: full sign-off (`tclsh bin/dalab grade 3 DIR`) is tt, ff, ss, sf, fs at -40, 27 and
125 C at 1.8 V, each with the compression sweep, and 40 Monte Carlo seeds: 19 ngspice runs in
parallel over the cores (112 s on 8 cores for the reference). The quick form (`--quick`, used by
CI and the tests) is tt 27 C, ff -40 C and ss 125 C, compression at tt 27 C and ss 125 C, and 10
seeds (about 11 s on 8 cores). Progress is printed per run.

Compression: the input port's tone is stepped from -30 to +12 dBm of available power; the
fundamental of v(out) is taken by a DFT over the last 8 periods of a 10 ns run with 2 ps steps.
Halving the step moved P1dB by 0.007 dB on the reference (`design-notes.md`), inside the 0.05 dB
asked. Output P1dB is interpolated where the gain first falls 1 dB below its small-signal value.

Stability: mu >= 1 from 10 MHz to 100 GHz at every condition (Rollett K is printed beside it).
Without a resistor in series with each gate, a four-stage line on ideal-looking sections
oscillates far above the band (field notes: near 57 GHz); the planted fault
`no-gate-resistor` shows mu falling to about -5.6.

Output: `report.txt` (one row per check and condition, the worst condition of every row named),
`report.tsv`, `datasheet.md` (min / typ / max over conditions), `sparams.png` (S21, S11, S22, S12
over all conditions with the limits), `p1db.png` (Pout against Pin with each 1 dB point marked),
`yield.png` (histograms of S21 min and S11 max with the yield limits).

## The reference (`ref/`)

Four nfet_01v8 L=0.15 W=100 nf=40 at about 4 mA each, a ~13-ohm poly resistor in series with each
gate, met5 spirals (gate 2.5 turns, drain 2 turns, 1.5-turn end sections), 50-ohm res_high_po
terminations, 44 pF MiM DC blocks and decoupling, a 1:10 current-mirror bias. Its full sign-off
(seen 2026-12-16): S21 min 6.30 dB worst (ss 125 C), flatness 0.76 dB worst, S11 -15.05 dB,
S22 -15.61 dB, S12 -26.16 dB, supply 17.16 mA worst (ff -40 C), P1dB 2.42 dBm worst (ss 125 C),
mu 1.03 (at 10 MHz, where the DC blocks make both ports nearly lossless reflections), yield 40 of
40 (S21 min mean 6.90 dB, sigma 0.05 dB). The reasoning is in `design-notes.md`.

## Planted faults (`tests/cases/lab3/`) and what they teach

| case | change | fails |
|---|---|---|
| `half-width` | every cell W=50 nf=20, the mirror halved with them so each cell keeps its current | `gain`, `yield` |
| `output-pad-cap` | 0.8 pF MiM from `out` to vss | `s22` |
| `no-gate-resistor` | the four gate resistors left out | `stability` |
| `bias-resistor-short` | mirror reference resistor 3.8 um instead of 6.2 um | `current` |
| `ideal-resistor` | an ideal `R` as the drain termination | refused (exit 2) |

Why S11, S22 and flatness survive the half-width cells: the lines' shunt capacitance is not all
Cgs. Per gate tap the line sees about 80 fF of Cgs, about 50 fF of Miller Cgd and about 55 fF of
spiral capacitance to substrate; halving the cell removes roughly 60 fF of the 190 fF, so the
gate line moves from about 50 to 57-68 ohm (|Gamma| 0.07-0.15) and its cut-off rises. S11 stays
near -16.7 dB, S22 -17 dB and the flatness improves (lower gm loads the lines less). The gain
falls (4.4 dB at tt, 3.1 dB at ss 125 C). Why `yield` fails too: the yield row is the same gain
limit again at 1.62 V under mismatch (S21 >= 4 dB); a cell that misses 5 dB at 1.8 V cannot keep
4 dB at 1.62 V in 95 % of runs. With the mirror left as it is, the cells' current halves as well
and P1dB fails besides (-0.43 dBm): output compression is set by the cell current (0 dBm needs
3.16 mA peak per stage).

Two faults the course staff suggested do not fail one row alone in this topology, and are not
planted: a wrong drain termination (about 19 ohm fails S22 at -9.3 dB but also gain at ss 125 C
and current at ff -40 C, because the drain is fed through it; 100 ohm leaves S22 at -17 dB and
costs P1dB instead), and a missing output DC block (the drain current then flows into the load:
current 23.7 mA and P1dB -0.34 dBm fail together).
