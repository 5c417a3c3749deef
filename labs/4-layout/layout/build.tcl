# Lab 4 flow: build a submission's cells in the sandbox (runs inside Magic, batch).
#   env OBL_SUBMISSION    the student's layout.tcl
#   env OBL_BUILD         output folder (cwd of the run; wiped by the driver)
#   env OBL_CELLS         cells the lab expects (Tcl list)
#   env OBL_SPIRAL_TABLE  file that sets spiral_table (name -> {turns width spacing
#                         din metal}), written by the driver from spirals.csv; the
#                         script sees it as the global variable spiral_table
# Writes <cell>.mag (+ the kit device cells).  Prints
#   RESULT build ok | RESULT build error "<why>" | RESULT reject "<why>"
#   RESULT build_cell <cell> ok|missing
#   RESULT time build <s>

set here [file dirname [file normalize [info script]]]
set repo [file normalize [file join $here .. .. ..]]
source [file join $repo lib magic sandbox.tcl]
source [file join $here cells.tcl]

set t0 [::tcl::clock::milliseconds]
source $env(OBL_SPIRAL_TABLE)
cd $env(OBL_BUILD)
units microns
set labprocs {gain_cell_draw termination_draw mim_draw gate_bias_draw spiral_draw
    da_amp_draw spiral::model spiral::segments res_high_po_ohms}
set r [::obl::sandbox::run $env(OBL_SUBMISSION) -procs $labprocs -roots [list $here] \
    -preset [list spiral_table $spiral_table]]
switch -- [dict get $r status] {
    reject {
        puts "RESULT reject \"[dict get $r reason]\""
        quit -noprompt
    }
    error {
        puts "RESULT build error \"[dict get $r reason]\""
    }
    default {
        puts "RESULT build ok"
    }
}
set have [cellname list allcells]
foreach cell $env(OBL_CELLS) {
    if {$cell in $have} {
        load $cell
        select top cell
        expand
        select clear
        puts "RESULT build_cell $cell ok"
    } else {
        puts "RESULT build_cell $cell missing"
    }
}
# part 2: the drawn block's bounding box, for the area row
if {"da_amp" in $have} {
    load da_amp
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts [format "RESULT area da_amp %.3f %.3f" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    select clear
}
writeall force
puts [format "RESULT time build %.2f" [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]]
quit -noprompt
