# Lab 4 (part 1): the amplifier's cells in Magic Tcl — DRC, LVS and the spiral's geometry

There is no field solver in this course: the spirals are simulated with the lab's own lumped
model (modified-Wheeler inductance, series R from sheet resistance, shunt C to substrate; see
`lib/spiral.tcl`), so the layout must be tied to the model's parameters by a check that reads the
drawn geometry back. In this part you draw the amplifier's cells with Magic Tcl and the checker
runs the kit's full DRC deck, netgen LVS and that geometry check on each.

## What you submit

A folder with `layout.tcl`: a Magic Tcl script that draws the cells `gain_cell`, `termination`,
`dc_block`, `decap`, `gate_bias` and `spiral`, and sets `spiral_params` (a dict: turns, width,
spacing, din, metal) to the parameters the spiral model uses. The lab's procs
(`layout/cells.tcl`: `gain_cell_draw`, `termination_draw`, `mim_draw`, `gate_bias_draw`,
`spiral_draw`, ...) may be called, and so may the layout commands (`box paint erase label port
load edit getcell select move copy property units ...`) and the kit's device generators for the
lab's devices (`magic::gencell_create`). Your script runs in a sandbox: anything else (`exec`,
`open`, `file`, `socket`, `cd`, `source` from outside the lab, writing files) stops the run with
the command and line named. Optional `schematics/<cell>.spice` replace the reference schematics
when your cells differ from the reference's parameters.

## Checks (`tclsh bin/dalab checks 4`)

| check | what | limit |
|---|---|---|
| `drc` | `drc style drc(full)`, errors counted from `drc listall why`, each rule that fires listed | `drc_errors`: 0, no waiver |
| `lvs` | `ext2spice lvs` netlist against the schematic, netgen with the kit's `sky130A_setup.tcl` | unique match, pins, no property errors |
| `geometry` | the spiral read from the drawn met5: turns, width, spacing, din, dout, path length | equal to the declared parameters within two grid units |

A spiral is only a wire to an extractor. A short piece of its lead is drawn as the metal-resistor
layer (`rm5`), so the cell extracts as the kit device `sky130_fd_pr__res_generic_m5` between its
two ports and its schematic holds the same device: it does not vanish into a short in LVS, and no
own cell is a black box. The kit's netgen setup compares metal-resistor sizes loosely (a width of
10 um matched a schematic of 6 um in a trial), which is one reason the geometry check exists.

The report prints DRC, extraction and LVS wall times.

## Reference

`ref/layout.tcl`: gain cell W=80 nf=16 L=0.15 (16 fingers of 5 um, strapped, poly gate
resistor ~9.9 ohm, guard ring), a 50-ohm termination of four res_high_po 5.73 x 2.24 um in
parallel, MiM arrays for the DC block (3 x 3 of 30 x 30 um) and decoupling (2 x 2), a resistor
divider bias with a MiM, and a met5 spiral of 2.5 turns, 6 um wide, 2 um spacing, 30 um inner
diameter with a met4 underpass (`layout/README.md` states the drawing convention).

Planted faults (`tests/cases/lab4/`): `spacing-cut` (a met1 patch 0.055 um from the bias cell's
vdd strap) fails DRC alone; `missing-turn` (one turn fewer drawn than declared) fails the
geometry check alone; `exec-in-layout` is refused by the sandbox.
