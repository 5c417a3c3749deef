# Lab 4 — cell and block layout, DRC / LVS / spiral geometry / post-layout

Run a submission folder (holds `layout.tcl`; optional `spirals.csv`, `da_amp.sp`,
`schematics/`, `expect`):

    tclsh labs/4-layout/layout/run_cell_checks.tcl labs/4-layout/ref            # reference
    tclsh labs/4-layout/layout/run_cell_checks.tcl <folder> ?build-folder?

Output goes to `build/lab4/<folder>/` (wiped each run): `spiral_table.tcl`,
`schematics/<cell>.spice` (generated LVS schematics), `.mag` of the cells and
kit device cells, `<cell>.spice` (LVS netlist), `<cell>_pex.spice` (with
parasitic C, for re-simulation), `lvs/<cell>.lvs.{txt,json}`, step logs.

| file | runs in | does |
|---|---|---|
| `cells.tcl` | Magic | cell generators: `gain_cell_draw`, `termination_draw`, `mim_draw`, `gate_bias_draw`, `spiral_draw`, `res_high_po_ohms`; sources `lib/spiral.tcl` (so `spiral::model`, `spiral::segments` are there too) |
| `schematics.tcl` | tclsh | LVS schematics from `da_amp.sp` (instances → cells, nets → ports) and from the spiral table; returns the deviations it had to make |
| `build.tcl` | Magic | runs the submission in the sandbox (`lib/magic/sandbox.tcl`) with `spiral_table` preset, writes the cells |
| `drc.tcl` | Magic | `drc(full)`, counts from `drc listall why` → `RESULT drc <cell> <n>`, `RESULT drc_rule ...` |
| `extract.tcl` | Magic | `extract all`; `ext2spice lvs` → `<cell>.spice`; `cthresh 0` → `<cell>_pex.spice` |
| `../../../lib/magic/lvs.tcl` | tclsh | netgen LVS + JSON parse → `RESULT lvs <cell> match|mismatch ...` |
| `geometry.tcl` | tclsh | reads each spiral back from `spiral_<name>.mag` tiles → `RESULT geom <spiral> <param> <drawn> <declared> <tol>` |
| `run_cell_checks.tcl` | tclsh | driver: spiral table, schematics, the steps, wall times, `RESULT check <drc|lvs|geometry> pass|fail` |

## One source for each fact

- Spirals: `spirals.csv` (the submission's, else `labs/3-amplifier/ref/spirals.csv`),
  read with `spiral::read_csv` into `spiral_table` (name → `{turns width spacing din metal}`).
  The same table is the sandbox variable the layout draws from, the geometry
  check's declared values, and (width, metal) the spiral schematics. Cells are
  `spiral_<name>`.
- Devices: `da_amp.sp` (the submission's, else `labs/3-amplifier/ref/da_amp.sp`).
  `schematics.tcl` takes `XRg1 XM1` → `gain_cell` (drain gate vss), `XRterm_g` →
  `termination` (a b; body on an internal net), `XCblk_in` → `dc_block`, `XCdec_vdd`
  → `decap` (top bottom), `XRref XMbias XCdec_bias` → `gate_bias` (vdd bias vss), and
  checks that XRg1..4, XM1..4, XRterm_g/d, XCblk_in/out are identical. `m=`/`MF=`
  become parallel instances; res_high_po of a kit width becomes the fixed-width
  kit device (that is what Magic extracts). A submission's
  `schematics/<cell>.spice` replaces a generated one.
- The spiral's geometry: `lib/spiral.tcl`. `spiral_draw` paints the centre-line path
  of `spiral::segments`; `geometry.tcl` compares with `spiral::model`.

## Reference cells (`ref/layout.tcl`, numbers from the last run)

| cell | devices | size (um) |
|---|---|---|
| gain_cell | nfet_01v8 W=120 nf=48 (2.5 um fingers) L=0.15, strapped, guard ring; 6 x res_high_po_5p73 L=0.51 in parallel (gate resistor, guard ring tied to vss) | 38.4 x 12.0 |
| termination | 3 x res_high_po_5p73 L=1.36 in parallel, 49.97 ohm | 19.8 x 7.2 |
| dc_block, decap | 6 x 4 cap_mim_m3_1 30 x 30, 43.6 pF | 201.2 x 131.9 |
| gate_bias | res_high_po W=1 L=7.1 (generic, ~2.69 kohm) vdd→bias, diode nfet W=10 nf=4 L=0.15 bias→vss, 6 x 4 MiM 30 x 30 bias→vss | 216.2 x 131.9 |
| spiral_lg / _ld / _lend | met5, 2.5 / 2.5 / 1.5 turns, w 6, s 2, din 62 / 62 / 44: dout 98 / 98 / 64, path 792 / 792 / 316 um | 114 x 98 / 114 x 98 / 80 x 64 (with pads) |
| da_amp | the cells above placed and routed by `da_amp_draw` (`block.tcl`): met5 lines 6 um wide, met3 vss rail, met4 vdd rail; ports in, out (met4 / met3 DC-block plates), vdd (met4), vss (met3) | 980.6 x 374.0 |

Why da_amp's gate resistor is `res_high_po W=5.73 L=0.51` and not the kit's minimum 0.5:
the kit's Magic generator draws the xhrpoly body 0.16 um shorter than the length
it extracts (tech file `l=l+0.16`), and the full deck asks xhrpoly >= 0.35 um both
ways (P+ poly.1a): L=0.5 gives 8 DRC errors, 0.51 is the shortest clean length.
`schematics.tcl` writes 0.51 (`hipo_lmin`) and the report notes it
(`RESULT deviation gain_cell XRg1 L 0.5 0.51 ...`). By the field-notes formula
6 x 5.73 x 0.51 is 16.9 ohm.

## Notes

- The LVS netlist is extracted without parasitic capacitors: with `cthresh 0`
  netgen counts every parasitic C as a device and no cell matches.
- The kit's netgen setup compares metal resistors (the spiral's rm5 lead) with
  a tolerance of 10 (1000 %): a wrong spiral width is caught by the geometry
  check, not by LVS.
- res_high_po widths other than the kit's five (da_amp's Rref, W=1) are drawn with
  the next narrower kit generator with its width limits opened (`wmin`/`wmax`) and
  extract as the generic `sky130_fd_pr__res_high_po w=1 l=7.1`.
- Spiral construction (`spiral_draw`, convention of `lib/spiral.tcl`): outer terminal
  at (-d/2, -d/2), d = dout - w, segments E, N, W, S, ... (counter-clockwise,
  inwards) of lengths d, d, d, d-p, d-p, d-2p, ..., p = w + s, each painted w wide
  and w/2 past its ends. Outline dout x dout; opening din both ways for whole and
  half turns. With a quarter turn left over (1.25, 2.75 ...) the same path has an
  opening of din - p/2 one way (lib/spiral.tcl's dout formula assumes whole or half
  turns): the geometry check fails such a row (e.g. 2.25/6/2/40: din 36). Below one
  turn `spiral_draw` refuses (no opening). Outer lead: 1 um rm5 going west from the
  outer terminal, then pad a. Inner end: via4 down, met4 underpass to the outer side
  of the last segment (to the right of its direction), via4 up into pad b 3 um
  outside the outline. Tried: 1, 1.25, 1.5, 1.75, 2, 2.25, 2.75, 3, 3.5, 4 turns and a met4 spiral, all
  DRC-clean and LVS-clean.
- DRC of paint over a device subcell's bounding box: a met1 patch 0.055 um from
  parent met1 was flagged (met1.2, 3-8 boxes) in every placement tried in batch:
  above the res_high_po cell, inside its bounding box, straddling its edge, and
  0.055 um from the subcell's own head metal — in the new gate_bias and in the
  previous one rebuilt from git. The earlier miss was not reproduced; its cause is
  unknown. The planted fault still paints above the resistor cell.

## Part 2: the block

- `block.tcl` reads each cell's pin boxes with `findlabel` (a spiral's pad b is labelled on
  its west 0.2 um only; its box is taken as the whole pad, which ends at the cell's east edge)
  and places the cells with `getcell ... child 0 0 parent x y`.
- via4 must be 1.18 um square on the full deck (via4.1 + 2 x via4.4); `::obl::blk::stack`
  draws it 1.2 um, the lower vias with `::obl::stack`.
- The block's LVS schematic (`schematics.tcl`, `block_text`) instantiates the cells with
  da_amp's nets. The terminations' body (`sub` in the cell schematic) is a pin of the cell in
  the block, on vss: in the layout it is the substrate, which the gain cells' guard rings tie
  to vss.
- Extraction: the hierarchical `ext2spice cthresh 0` netlist has negative capacitors in the
  parent (corrections for child geometry: -0.62 pF on out, -0.28 pF in a DC block); flattened
  (`ext2spice hierarchy off`) the same layout gives 0.16 pF bottom plate to substrate per DC
  block and no negative values, so the post-layout run uses the flat netlist.
