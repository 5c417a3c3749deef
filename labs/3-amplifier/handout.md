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
parallel over the cores, one single-threaded ngspice per core (101.5 s on 8 cores for the reference). The quick form (`--quick`, used by
CI and the tests) is tt 27 C, ff -40 C and ss 125 C, compression at tt 27 C and ss 125 C, and 10
seeds (about 11 s on 8 cores, 24 s on 2). Progress is printed per run.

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

Four nfet_01v8 L=0.15 W=120 nf=48 at about 4.2 mA each, a ~17-ohm poly resistor in series with each
gate, met5 spirals (gate and drain 2.5 turns din 62 um, 1.5-turn end sections), 50-ohm res_high_po
terminations, 44 pF MiM DC blocks and decoupling, a 1:12 current-mirror bias (a four-finger slice
of the cell). Its full sign-off (`make grade LAB=3`, seen 2026-12-16): S21 min 7.44 dB worst
(ss 125 C), flatness 0.47 dB worst, S11 -14.85 dB, S22 -15.65 dB, S12 -24.49 dB, supply 17.57 mA
worst (sf -40 C), P1dB 2.67 dBm worst (ss 125 C), mu 1.03 (at 10 MHz, where the DC blocks make both
ports nearly lossless reflections), yield 40 of 40 (S21 min mean 7.97 dB, sigma 0.05 dB). The
reasoning, and why the cell is this size, is in `design-notes.md`.

## Planted faults (`tests/cases/lab3/`) and what they teach

| case | change | fails |
|---|---|---|
| `half-width` | every cell W=60 nf=24, the mirror slice halved with them so each cell keeps its current | `gain` |
| `output-pad-cap` | 0.8 pF MiM from `out` to vss | `s22` |
| `no-gate-resistor` | the four gate resistors left out | `stability` |
| `bias-resistor-short` | mirror reference resistor 4.4 um instead of 7.1 um | `current` |
| `ideal-resistor` | an ideal `R` as the drain termination | refused (exit 2) |
| `missing-spiral-row` | `spirals.csv` lacks the `lend` row the deck uses | refused (exit 2) |

### Why the half-width cell fails gain alone

A cell at half width that keeps its current loses about sqrt(2) of gm, 3 dB of S21. S11, S22 and
flatness survive it because the lines' shunt capacitance is not all Cgs: per gate tap the line
sees about 97 fF of Cgs, the Miller share of Cgd and 73 fF of spiral capacitance to substrate, and
the 50-ohm terminations and the end sections set the match at the band edges; halving the cell
lifts the gate line from about 60 to 74 ohm, and S11 stays near -12.5 dB, S22 -11.2 dB worst, while
the lighter load flattens S21. `yield` survives because the reference was sized for it: the yield
row asks 4 dB at tt 1.62 V, the gain row 5 dB at every corner at 1.8 V, and the corners and
125 C cost the half-width block 1.3 dB more than 1.62 V does, so the 3-dB loss of a halved cell
has to land in that window. The reference carries 8.6 dB at tt (7.4 dB at ss 125 C); halved, it
measures 5.50 dB at tt, 4.19 dB at ss 125 C (gain fails at every 125 C corner) and keeps 5.0 dB mean
at 1.62 V under mismatch (yield 40 of 40). The first reference (W=100, 7.5 dB at tt) could not:
its half-width cell failed yield too. The sizing steps are in `design-notes.md`.

### Faults that do not fail one row in this topology

The course staff suggested a wrong termination value (S11 or S22 only) and a missing DC block
(current or S22). Neither fails a single row here, so they are not planted (figures in
`design-notes.md`): a wrong gate termination fails S11 and `yield` together, because the yield row
holds S11 as well; a wrong drain termination shows first in the supply current (the drain is fed
through it: 25 ohm leaves S22 at -11.6 dB and fails current at ff -40 C); a missing output DC block
fails current and P1dB together; a missing input DC block shorts the gate bias.
