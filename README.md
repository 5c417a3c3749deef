# Obline: graded labs on distributed amplifiers in SKY130

A lab series on the L-type artificial-line distributed amplifier (seed 000 in `../shared/seeds/`)
for the open SKY130 process. Each lab has a handout, a reference submission and a `tclsh` checker
that grades a student's submission and prints every measured figure beside its limit and the
brief's figure.

## The two commands (fresh machine, as root)

    make grade            # installs what is missing, grades the reference amplifier (Lab 3,
                          # full sign-off: 5 corners x 3 temperatures, 40 Monte Carlo seeds)
    make test             # installs what is missing, runs every test; ends "N passed, N failed"

`make grade LAB=N SUB=path/to/submission CORNERS=tt,ff,ss QUICK=1` grades another lab or
submission (LAB 1 lumped lines, 2 gain cell, 3 amplifier, 4 layout of the cells and the whole block).
Directly: `tclsh bin/dalab grade LAB SUBMISSION [--corners LIST] [--quick] [--out DIR]`,
`tclsh bin/dalab checks LAB` (what each check measures), `tclsh bin/dalab spec` (the table).
Exit 0: every check passes; 1: a check fails; 2: the submission cannot be graded (the reason,
with the file and line, is printed).

What it needs: the machine image's ngspice, magic, netgen and the sky130A kit under `$PDK_ROOT`
(default `/opt/pdk`), and from Debian `tcllib` (csv, complex numbers) and `gnuplot-nox` (plots),
which `make deps` installs when run as root. No substitute packages are used.

## The labs

| lab | the student submits | the checker | reference |
|---|---|---|---|
| 1 lumped lines | `sections.sp`: L- and T-sections ending in a load | ngspice `.ac` Zin and two-port against seed 000 eqs. (5)-(10), computed in Tcl | 50-ohm sections, C = 60 fF |
| 2 gain cell | `gain_cell.sp`: cell, on-chip bias, line section | op-point gm, Cgs, Cgd, C_tap; n gm Z0/2, line impedance, eq. (4) cut-off; sweep plot | the amplifier's cell, W=120 nf=48 |
| 3 amplifier | `da_amp.sp` + `spirals.csv` | S-parameters, stability, P1dB over corners and temperature, mismatch yield | four-stage DA, 16.6 mA |
| 4 layout | `layout.tcl` (Magic, sandboxed) | full DRC, netgen LVS, spiral geometry read back, block area, post-layout S-parameters of the extracted block (spirals as drawn) in Lab 3's bench | the amplifier's cells and spirals, and da_amp assembled from them |

Handouts: `labs/N-*/handout.md`. The specification table and its milestone: `spec/spec.csv`,
`docs/spec-revision.md`.

## Layout

    bin/dalab          the CLI
    lib/               Tcl package dalab: spec table, ngspice runner, submission sandbox,
                       report/datasheet, closed forms of seed 000, plots; spiral model
    spec/spec.csv      the specification table: limit, brief's figure, basis, revision
    labs/N-name/       handout.md, ref/ (reference submission), benches/ (ngspice decks), check.tcl
    tests/run.tcl      the test runner; tests/unit/ library tests; tests/cases/labN/ planted faults,
                       each with an `expect` file naming the one check it must fail

Reports go to `build/grade/labN/`: `report.txt`, `report.tsv` (header line, stable columns),
`datasheet.md` (min/typ/max over conditions), plots as PNG. `build/` is never committed.
