# Obline: graded labs on distributed amplifiers in SKY130

A lab series on the L-type artificial-line distributed amplifier (seed 000 in `../shared/seeds/`)
for the open SKY130 process. Each lab has a handout, a reference submission and a `tclsh` checker
that grades a student's submission and prints every measured figure beside its limit and the
brief's figure.

## The two commands (fresh machine, as root)

    make grade LAB=1      # installs what is missing, grades Lab 1's reference submission
    make test             # installs what is missing, runs every test; ends "N passed, N failed"

`make grade LAB=N SUB=path/to/submission CORNERS=tt,ff,ss` grades another submission.
Directly: `tclsh bin/dalab grade LAB SUBMISSION [--corners LIST] [--quick] [--out DIR]`,
`tclsh bin/dalab checks LAB` (what each check measures), `tclsh bin/dalab spec` (the table).
Exit 0: every check passes; 1: a check fails; 2: the submission cannot be graded (the reason,
with the file and line, is printed).

What it needs: the machine image's ngspice, magic, netgen and the sky130A kit under `$PDK_ROOT`
(default `/opt/pdk`), and from Debian `tcllib` (csv, complex numbers) and `gnuplot-nox` (plots),
which `make deps` installs when run as root. No substitute packages are used.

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
