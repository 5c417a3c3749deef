# Lab 4 part 1: build and check a layout submission (tclsh 8.6).
#
#   tclsh labs/4-layout/layout/run_cell_checks.tcl <submission-folder> ?build-folder?
#
# <submission-folder> holds layout.tcl (and optionally schematics/<cell>.spice;
# otherwise labs/4-layout/ref/schematics is used; and optionally a one-line
# file `expect` naming the check that must fail: drc, lvs or geometry).
# build-folder defaults to <repo>/build/lab4/<submission-folder name>; it is
# wiped first.  Steps, each in its own batch Magic / netgen / tclsh run:
#   build (sandbox) -> drc (full deck) -> extract -> netgen LVS -> geometry
# Prints the RESULT lines of every step, wall times
#   RESULT time build|drc|extract|lvs|geometry|total <s>
# and a summary
#   RESULT check drc|lvs|geometry pass|fail
#   RESULT failed_checks {<checks>}
#   RESULT expect <check> ok|WRONG      (when the folder has `expect`)
# Exit status 0 when every check passes (or, with `expect`, when exactly the
# expected check fails).

set here [file dirname [file normalize [info script]]]
set lab  [file dirname $here]
set repo [file dirname [file dirname $lab]]
source [file join $repo lib magic lvs.tcl]

set cells {gain_cell termination dc_block decap gate_bias spiral}
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set env(PDK_ROOT) $pdk
set rc_file [file join $pdk sky130A libs.tech magic sky130A.magicrc]

if {[llength $argv] < 1} {
    puts stderr "usage: tclsh run_cell_checks.tcl <submission-folder> ?build-folder?"
    exit 2
}
set sub [file normalize [lindex $argv 0]]
set build [expr {[llength $argv] > 1 ? [file normalize [lindex $argv 1]] \
    : [file join $repo build lab4 [file tail $sub]]}]
if {![file isfile [file join $sub layout.tcl]]} {
    puts "RESULT build error \"no layout.tcl in $sub\""
    exit 2
}
set schdir [file join $sub schematics]
if {![file isdirectory $schdir]} { set schdir [file join $lab ref schematics] }

file delete -force $build
file mkdir $build
set T0 [clock milliseconds]

# run one Magic batch script; return the RESULT lines of its output
proc magic_run {script logname} {
    global rc_file build
    set log [file join $build $logname.log]
    catch {exec magic -dnull -noconsole -rcfile $rc_file $script < /dev/null > $log 2>@1}
    set f [open $log]; set out [read $f]; close $f
    set lines {}
    foreach ln [split $out \n] {
        if {[string match "RESULT *" $ln]} { lappend lines $ln }
    }
    return $lines
}

set env(OBL_BUILD) $build
set env(OBL_CELLS) $cells
set env(OBL_SUBMISSION) [file join $sub layout.tcl]

# ---- build in the sandbox ---------------------------------------------------
set built {}
set res [magic_run [file join $here build.tcl] build]
foreach ln $res {
    puts $ln
    if {[string match "RESULT reject *" $ln]} {
        puts "RESULT failed_checks {reject}"
        exit 1
    }
    if {[regexp {^RESULT build_cell (\S+) ok} $ln -> c]} { lappend built $c }
}
if {![llength $res]} { puts "RESULT build error \"Magic printed no RESULT (see $build/build.log)\"" }

set failed {}

# ---- DRC -----------------------------------------------------------------
set env(OBL_CELLS) $built
set drc_ok [expr {[llength $built] == [llength $cells]}]
foreach ln [magic_run [file join $here drc.tcl] drc] {
    puts $ln
    if {[regexp {^RESULT drc (\S+) (\S+)$} $ln -> c n] && $n ne "0"} { set drc_ok 0 }
}
if {!$drc_ok} { lappend failed drc }

# ---- extraction ----------------------------------------------------------
foreach ln [magic_run [file join $here extract.tcl] extract] { puts $ln }

# ---- LVS -----------------------------------------------------------------
set lvs_ok [expr {[llength $built] == [llength $cells]}]
set t [clock milliseconds]
foreach c $cells {
    set lay [file join $build $c.spice]
    set sch [file join $schdir $c.spice]
    if {![file exists $lay] || ![file exists $sch]} {
        puts "RESULT lvs $c mismatch missing [expr {[file exists $lay] ? "schematic" : "layout netlist"}]"
        set lvs_ok 0
        continue
    }
    set r [::obl::lvs::run $c $lay $sch [file join $build lvs]]
    puts [::obl::lvs::result_line $r]
    if {[dict get $r match] ne "yes"} { set lvs_ok 0 }
}
puts [format "RESULT time lvs %.2f" [expr {([clock milliseconds] - $t) / 1000.0}]]
if {!$lvs_ok} { lappend failed lvs }

# ---- geometry --------------------------------------------------------------
set t [clock milliseconds]
set geo_ok 0
if {[file exists [file join $build spiral.mag]]} {
    catch {exec tclsh [file join $here geometry.tcl] [file join $build spiral.mag] \
        [file join $build declared.tcl] 2>@1} gout
    foreach ln [split $gout \n] {
        if {[string match "RESULT *" $ln]} { puts $ln }
        if {$ln eq "RESULT geometry pass"} { set geo_ok 1 }
    }
} else {
    puts "RESULT geometry fail \"no spiral cell\""
}
puts [format "RESULT time geometry %.2f" [expr {([clock milliseconds] - $t) / 1000.0}]]
if {!$geo_ok} { lappend failed geometry }

# ---- summary -------------------------------------------------------------
foreach {chk ok} [list drc $drc_ok lvs $lvs_ok geometry $geo_ok] {
    puts "RESULT check $chk [expr {$ok ? "pass" : "fail"}]"
}
puts "RESULT failed_checks {$failed}"
puts [format "RESULT time total %.2f" [expr {([clock milliseconds] - $T0) / 1000.0}]]
set status [expr {[llength $failed] ? 1 : 0}]
set ef [file join $sub expect]
if {[file exists $ef]} {
    set f [open $ef]; set want [string trim [read $f]]; close $f
    set good [expr {$failed eq [list $want]}]
    puts "RESULT expect $want [expr {$good ? "ok" : "WRONG"}]"
    set status [expr {$good ? 0 : 1}]
}
exit $status
