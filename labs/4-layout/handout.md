# Lab 4: the amplifier laid out in Magic Tcl — cells, the whole block, DRC, LVS, geometry, area, post-layout

There is no field solver in this course: the spirals are simulated with the lab's own lumped
model (modified-Wheeler inductance, series R from sheet resistance, shunt C to substrate; see
`lib/spiral.tcl`), so the layout must be tied to the model's parameters by a check that reads the
drawn geometry back. In this part you draw the cells of the Lab 3 amplifier
(`labs/3-amplifier/ref/da_amp.sp`) with Magic Tcl, device for device, and the checker runs the
kit's full DRC deck, netgen LVS against schematics generated from that netlist, and the geometry
check on each spiral. In part 2 you assemble the whole amplifier from those cells: the checker
runs DRC and LVS on the block, measures its area, extracts it and re-simulates it in Lab 3's
bench.

## What you submit

A folder with `layout.tcl`: a Magic Tcl script that draws the cells `gain_cell`, `termination`,
`dc_block`, `decap`, `gate_bias` and one cell `spiral_<name>` for every spiral of the design.
The spirals are not yours to restate: the checker reads `spirals.csv` (your folder's, else
`labs/3-amplifier/ref/spirals.csv`; columns name, turns, width, spacing, din, metal) and hands
it to your script as the variable `spiral_table` (name → dict turns width spacing din metal).
Draw each spiral from its row, e.g.

    dict for {name geom} $spiral_table { spiral_draw spiral_$name $geom }

The lab's procs (`layout/cells.tcl`: `gain_cell_draw`, `termination_draw`, `mim_draw`,
`gate_bias_draw`, `spiral_draw`, `res_high_po_ohms`, and `spiral::model`, `spiral::segments`
from `lib/spiral.tcl`) may be called, and so may the layout commands (`box paint erase label
port load edit getcell select move copy property units ...`) and the kit's device generators for
the lab's devices (`magic::gencell_create`). Your script runs in a sandbox: anything else
(`exec`, `open`, `file`, `socket`, `cd`, `source` from outside the lab, writing files) stops the
run with the command and line named.

Part 2: the script also draws the cell `da_amp` with ports `in`, `out`, `vdd`, `vss`, built from
instances of those cells (`getcell`) and your routing. The reference uses the lab's
`da_amp_draw` (`layout/block.tcl`): gate line in a row at y = 0, drain line in a row above, the
four gain cells between, 6 um met5 lines, a met3 vss rail and a met4 vdd rail; it reads every
pin position from the drawn cells, so it follows their parameters. Its LVS schematic is
generated from `da_amp.sp` as well: each group of devices becomes an instance of its cell and
each spiral an instance of its spiral cell, with da_amp's nets.

The LVS schematics are generated from `da_amp.sp` (your folder's, else Lab 3's reference): the
gain cell from `XRg1`+`XM1` (ports drain, gate, vss), the termination from `XRterm_g` (a, b), the
DC block from `XCblk_in` and the decap from `XCdec_vdd` (top = met4 plate, bottom), the gate
bias from `XRref`+`XMbias`+`XCdec_bias` (vdd, bias, vss), each spiral as its lead resistor.
An optional `schematics/<cell>.spice` replaces the generated one of that cell.

## Checks (`tclsh bin/dalab checks 4`)

| check | what | limit |
|---|---|---|
| `drc` | `drc style drc(full)`, errors counted from `drc listall why`, each rule that fires listed | `drc_errors`: 0, no waiver |
| `lvs` | `ext2spice lvs` netlist against the generated schematic, netgen with the kit's `sky130A_setup.tcl` | unique match, pins, no property errors |
| `geometry` | each spiral read from the drawn metal: turns, width, spacing, din against its row of `spirals.csv`; dout and path length against `spiral::model` | within two grid units (turns 0.01, length 0.05 um) |
| `area` | bounding box of `da_amp` | `area`: 0.9 mm2 (brief) |
| `postlayout` | `da_amp` extracted flat with its parasitic capacitance (`ext2spice cthresh 0`; no parasitic resistance), each spiral replaced by the L and R of `spiral::model` for the geometry read back from the layout, in Lab 3's `benches/corner.sp` at Lab 3's quick conditions (tt 27 C, ss 125 C, ff -40 C; 1.8 V) | Lab 3's rows: gain, flatness, S11, S22, S12, stability (mu), current |

Post-layout notes. The flat extraction is used because the hierarchical one carries negative
parent/child capacitance corrections (seen: -0.62 pF on `out`, -0.28 pF on a DC block's bottom
plate) that only add up when flattened. The spirals' capacitance to substrate comes from the
extraction, so the model contributes only L and R. The compression sweep is not re-run: on the
finger-level extracted netlist it took over 20 minutes, and output P1dB is set by the cell
current, which the post-layout operating point reports.

A spiral is only a wire to an extractor. A short piece of its lead is drawn as the metal-resistor
layer (`rm5`), so the cell extracts as the kit device `sky130_fd_pr__res_generic_m5` between its
two ports and its schematic holds the same device: it does not vanish into a short in LVS, and no
own cell is a black box. The kit's netgen setup compares metal-resistor sizes loosely (a width of
10 um matched a schematic of 6 um in a trial), which is one reason the geometry check exists.

The spiral convention is `lib/spiral.tcl`'s: a centre-line path of round(4·turns) segments of
lengths d, d, d, d−p, d−p, d−2p, ... (d = dout − width, p = width + spacing) from the outer
terminal inwards, dout = din + 2·turns·width + 2·(turns−1)·spacing. It gives an opening of din
both ways for whole and half turns only.

The report prints DRC, extraction and LVS wall times, and any place where a generated schematic
had to differ from `da_amp.sp`.

## Reference

`ref/layout.tcl` (about 8 s for the whole flow on 8 cores, post-layout run included):

- `gain_cell`: nfet_01v8 W=120 nf=48 L=0.15 (48 fingers of 2.5 um, strapped), guard ring; gate
  resistor 6 × res_high_po 5.73 × 0.51 in parallel with its guard ring on vss.
- `termination`: 3 × res_high_po 5.73 × 1.36 in parallel, 49.97 Ω.
- `dc_block`, `decap`: 6 × 4 cap_mim_m3_1 30 × 30 um, 43.6 pF.
- `gate_bias`: res_high_po W=1 L=7.1 (≈2.69 kΩ) from vdd to bias, diode-connected nfet W=10 nf=4
  L=0.15 from bias to vss, 6 × 4 MiM 30 × 30 from bias to vss.
- `spiral_lg`, `spiral_ld`, `spiral_lend`: met5, 2.5 / 2.5 / 1.5 turns, width 6, spacing 2, din
  62 / 62 / 44 um → dout 98 / 98 / 64 um, path 792 / 792 / 316 um, met4 underpass.

The gate resistor is drawn, and written in `da_amp.sp`, at L=0.51, not the kit's minimum 0.5: the kit's generator draws the
resistor body 0.16 um shorter than the length it extracts, and the full deck asks at least
0.35 um (P+ poly.1a), so 0.51 um is the shortest DRC-clean length; the generated schematic uses
0.51 and the report says so.

- `da_amp` (part 2, `da_amp_draw`): 980.6 × 374.0 um, 0.367 mm² (area row 0.9). DRC 0 on
  drc(full), LVS unique match against the block schematic (18 devices, 15 nets). Post-layout
  (seen 2026-12-16; schematic figures of the same condition in brackets, from Lab 3):

  | condition | S21 min | flatness | S11 | S22 | S12 | mu min | K min | current |
  |---|---|---|---|---|---|---|---|---|
  | tt 27 C | 8.09 (8.58) | 0.74 (0.33) | -14.44 | -20.32 | -24.32 | 1.0003 | 1.66 | 17.13 mA |
  | ss 125 C | 6.85 (7.44) | 0.87 (0.40) | -14.19 | -19.39 | -24.03 | 1.0003 | 1.75 | 16.25 mA |
  | ff -40 C | 9.09 (9.50) | 0.70 (0.35) | -14.45 | -17.91 | -24.60 | 1.0003 | 1.61 | 17.76 mA |

  The layout costs about 0.5 dB of gain and doubles the roll-off (routing capacitance on the
  taps). mu's minimum is at 100 GHz, the top of the sweep: there the extracted routing and pad
  capacitance makes both ports nearly lossless reflections, so mu tends to 1 from above. It is
  the post-layout row with the least margin (the schematic's minimum, 1.034, sits at 10 MHz for
  the same reason at the other end).

Planted faults (`tests/cases/lab4/`), each with the checks it fails:

| case | fault | fails |
|---|---|---|
| `spacing-cut` | a met1 patch 0.055 um from the bias cell's vdd strap | `drc` |
| `missing-turn` | `spiral_lg` drawn with one turn fewer than the table says | `geometry`, `postlayout` (flatness 2.00 dB, S11 -9.2 dB: the brief's "geometry and then flatness") |
| `opened-drain-termination` | the met5 wire from the drain termination to d1 cut in `da_amp` | `lvs`, `postlayout` (S22 -4.6 dB: the brief's "S22 and LVS") |
| `shorted-termination` | a met1 strap across the termination cell, pin a to pin b | `lvs`, `postlayout` |
| `exec-in-layout` | `exec` in the script | refused by the sandbox |

Each case's `why` file gives the figures. A fault in the layout that changes the circuit should
show in both LVS and the post-layout figures; the spacing cut changes nothing electrical and
shows in DRC alone.
