# Lab 4 part 1 — cell layout, DRC / LVS / spiral geometry

Run a submission folder (holds `layout.tcl`; optional `schematics/`, `expect`):

    tclsh labs/4-layout/layout/run_cell_checks.tcl labs/4-layout/ref            # reference
    tclsh labs/4-layout/layout/run_cell_checks.tcl <folder> ?build-folder?

Output goes to `build/lab4/<folder>/` (wiped each run): `.mag` of the cells and
kit device cells, `<cell>.spice` (LVS netlist), `<cell>_pex.spice` (with
parasitic C, for re-simulation), `lvs/<cell>.lvs.{txt,json}`, step logs.

| file | runs in | does |
|---|---|---|
| `cells.tcl` | Magic | cell generators: `gain_cell_draw`, `termination_draw`, `mim_draw`, `gate_bias_draw`, `spiral_draw`, plus `spiral_points`, `spiral_model`, `res_high_po_ohms` |
| `build.tcl` | Magic | runs the submission in the sandbox (`lib/magic/sandbox.tcl`), writes cells and `declared.tcl` (the script's `spiral_params`) |
| `drc.tcl` | Magic | `drc(full)`, counts from `drc listall why` → `RESULT drc <cell> <n>`, `RESULT drc_rule ...` |
| `extract.tcl` | Magic | `extract all`; `ext2spice lvs` → `<cell>.spice`; `cthresh 0` → `<cell>_pex.spice` |
| `../../../lib/magic/lvs.tcl` | tclsh | netgen LVS + JSON parse → `RESULT lvs <cell> match|mismatch ...` |
| `geometry.tcl` | tclsh | reads the spiral back from `spiral.mag` tiles → `RESULT geom <param> <drawn> <declared>` |
| `run_cell_checks.tcl` | tclsh | driver, wall times, `RESULT check <drc|lvs|geometry> pass|fail` |

Notes
- The LVS netlist is extracted without parasitic capacitors: with `cthresh 0`
  netgen counts every parasitic C as a device and no cell matches.
- The kit's netgen setup compares metal resistors (the spiral's rm5 lead) with
  a tolerance of 10 (1000 %): a wrong spiral width is caught by the geometry
  check, not by LVS.
- Spiral construction (cells.tcl, `spiral_points`): inner end at (-r0,-r0),
  r0 = din/2 + w/2, sides E,N,W,S,... of length 2 r0 + floor(k/2)(w+s),
  4·turns sides.  din is the opening between the innermost E-W running sides
  (the N-S opening is din + w + s).  2.5/6/2/30 → dout 74 um, length 520 um.
