# Lab 4 flow: full-deck DRC of built cells (runs inside Magic, batch).
#   env OBL_BUILD  folder holding the built .mag files (cwd of the run)
#   env OBL_CELLS  cell names to check (Tcl list)
# Prints per cell:  RESULT drc <cell> <count>
#                   RESULT drc_rule <cell> "<why>" <count>     (one per firing rule)
# and the wall time: RESULT time drc <s>
# Counts are error boxes from `drc listall why` (not `drc list count total`,
# which can lag and report 0).

proc obl_drc_cell {cell} {
    load $cell
    select top cell
    expand
    drc style drc(full)
    drc check
    drc catchup
    set total 0
    set rules {}
    foreach {why boxes} [drc listall why] {
        set n [llength $boxes]
        incr total $n
        dict incr rules $why $n
    }
    puts "RESULT drc $cell $total"
    dict for {why n} $rules {
        puts "RESULT drc_rule $cell \"[string map {\" '} $why]\" $n"
    }
    return $total
}

set t0 [::tcl::clock::milliseconds]
cd $env(OBL_BUILD)
drc on
foreach cell $env(OBL_CELLS) {
    if {![file exists $cell.mag]} {
        puts "RESULT drc $cell missing"
        continue
    }
    if {[catch {obl_drc_cell $cell} err]} {
        puts "RESULT drc $cell error \"$err\""
    }
}
puts [format "RESULT time drc %.2f" [expr {([::tcl::clock::milliseconds] - $t0) / 1000.0}]]
quit -noprompt
