# Lab 4 flow: build a submission's cells in the sandbox (runs inside Magic, batch).
#   env OBL_SUBMISSION  the student's layout.tcl
#   env OBL_BUILD       output folder (cwd of the run; wiped by the driver)
#   env OBL_CELLS       cells the lab expects (Tcl list)
# Writes <cell>.mag (+ the kit device cells) and declared.tcl (the declared
# spiral parameters, variable spiral_params of the script).  Prints
#   RESULT build ok | RESULT build error "<why>" | RESULT reject "<why>"
#   RESULT build_cell <cell> ok|missing
#   RESULT time build <s>

set here [file dirname [file normalize [info script]]]
set repo [file normalize [file join $here .. .. ..]]
source [file join $repo lib magic sandbox.tcl]
source [file join $here cells.tcl]

set t0 [::tcl::clock::milliseconds]
cd $env(OBL_BUILD)
units microns
set labprocs {gain_cell_draw termination_draw mim_draw gate_bias_draw spiral_draw
    spiral_points spiral_model res_high_po_ohms}
set r [::obl::sandbox::run $env(OBL_SUBMISSION) -procs $labprocs -roots [list $here] -vars {spiral_params}]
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
set f [open declared.tcl w]
if {[dict exists $r vars spiral_params]} {
    puts $f [list set spiral_params [dict get $r vars spiral_params]]
}
close $f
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
writeall force
puts [format "RESULT time build %.2f" [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]]
quit -noprompt
