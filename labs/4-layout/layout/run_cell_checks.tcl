# Lab 4 part 1: build and check a layout submission (tclsh 8.6).
#
#   tclsh labs/4-layout/layout/run_cell_checks.tcl <submission-folder> ?build-folder?
#
# <submission-folder> holds layout.tcl and optionally
#   spirals.csv            the spirals (name,turns,width,spacing,din,metal); else
#                          labs/3-amplifier/ref/spirals.csv
#   da_amp.sp              the amplifier whose devices the cells must match; else
#                          labs/3-amplifier/ref/da_amp.sp
#   schematics/<cell>.spice  replaces the generated LVS schematic of that cell
#   expect                 one line naming the check that must fail: drc, lvs or geometry
# build-folder defaults to <repo>/build/lab4/<submission-folder name>; it is
# wiped first.  The spiral table (spiral_table.tcl, passed to the sandbox as the
# variable spiral_table) and the LVS schematics (schematics/, layout/schematics.tcl)
# are generated there.  Cells: gain_cell termination dc_block decap gate_bias and
# spiral_<name> for every row of the table.  Steps, each in its own batch
# Magic / netgen / tclsh run:
#   build (sandbox) -> drc (full deck) -> extract -> netgen LVS -> geometry
# Prints the RESULT lines of every step, wall times
#   RESULT time build|drc|extract|lvs|geometry|total <s>
# the spiral table and the schematic deviations from da_amp
#   RESULT spiral <name> {turns .. width .. spacing .. din .. metal ..}
#   RESULT deviation <cell> <instance> <param> <da_amp> <drawn> "<why>"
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
source [file join $repo lib spiral.tcl]
source [file join $here schematics.tcl]

set cells {gain_cell termination dc_block decap gate_bias}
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
# the submission's own spirals.csv / da_amp.sp, else Lab 3's reference
proc input {name} {
    global sub repo
    set f [file join $sub $name]
    if {[file isfile $f]} { return $f }
    return [file join $repo labs 3-amplifier ref $name]
}

file delete -force $build
file mkdir $build
set T0 [clock milliseconds]

# ---- spiral table and schematics -------------------------------------------
set csv [input spirals.csv]
if {[catch {
    set spiral_table {}
    foreach row [::spiral::read_csv $csv] {
        set g {}
        foreach k {turns width spacing din metal} { dict set g $k [dict get $row $k] }
        ::spiral::model $g
        dict set spiral_table [dict get $row name] $g
    }
    if {![dict size $spiral_table]} { error "no spirals" }
} err]} {
    puts "RESULT build error \"[file tail $csv]: [string map {\" '} $err]\""
    exit 2
}
set f [open [file join $build spiral_table.tcl] w]
puts $f "# from $csv"
puts $f [list set spiral_table $spiral_table]
close $f
dict for {name g} $spiral_table {
    puts "RESULT spiral $name [list $g]"
    lappend cells [::obl::sch::spiral_cell $name]
}
# part 2: the whole amplifier, assembled from those cells
lappend cells da_amp
set amp [input da_amp.sp]
if {[catch {::obl::sch::write_all $amp $spiral_table [file join $build schematics]} devs]} {
    puts "RESULT build error \"schematics from [file tail $amp]: [string map {\" '} $devs]\""
    exit 2
}
foreach d $devs {
    lassign $d c i p from to why
    puts "RESULT deviation $c $i $p $from $to \"[string map {\" '} $why]\""
}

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
set env(OBL_SPIRAL_TABLE) [file join $build spiral_table.tcl]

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
    set sch [file join $sub schematics $c.spice]
    if {![file exists $sch]} { set sch [file join $build schematics $c.spice] }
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
catch {exec tclsh [file join $here geometry.tcl] $build [file join $build spiral_table.tcl] 2>@1} gout
foreach ln [split $gout \n] {
    if {[string match "RESULT *" $ln]} { puts $ln }
    if {$ln eq "RESULT geometry pass"} { set geo_ok 1 }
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
