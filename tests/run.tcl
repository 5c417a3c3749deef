#!/usr/bin/env tclsh
# The project's tests: unit tests of the grader's library, every lab's reference
# submission graded by its own lab, and every planted fault in tests/cases/ failing
# exactly the one check it names in its `expect` file (or refused, for an ungradable deck).
#   tclsh tests/run.tcl ?GLOB?      (GLOB filters test names)
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require dalab

set filter [expr {[llength $argv] ? [lindex $argv 0] : "*"}]
set passed 0
set failed 0
set failures {}
set build [file join $root build tests]
file mkdir $build

proc test {name body} {
    global filter passed failed failures
    if {![string match $filter $name]} return
    set t0 [clock milliseconds]
    set code [catch {uplevel #0 $body} msg]
    if {$code == 1} {
        incr failed
        lappend failures $name
        puts "FAIL $name: $msg"
    } else {
        incr passed
        puts [format "ok   %s (%.1f s)%s" $name [expr {([clock milliseconds]-$t0)/1000.0}] \
            [expr {$msg ne "" ? " - $msg" : ""}]]
    }
    flush stdout
}

proc assert {cond msg} { if {![uplevel 1 [list expr $cond]]} { error $msg } }

# A case's `expect` names the check it targets. Where physics ties another row to the same
# fault (the yield row is the gain and S11 limits again, under mismatch), the line lists it
# too and the case's `why` file gives the hand reasoning; the test then asserts that set exactly.
# Grade a submission with bin/dalab; returns {exitcode stdout stderr outdir}
proc grade {lab sub outname args} {
    global root build
    set out [file join $build $outname]
    set errf [file join $build $outname.stderr]
    file mkdir [file dirname $errf]
    set code 0
    if {[catch {exec tclsh [file join $root bin dalab] grade $lab $sub --out $out {*}$args 2> $errf} stdout opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set code [lindex $ec 2] } else { error $stdout }
    }
    set f [open $errf]; set stderr [read $f]; close $f
    return [list $code $stdout $stderr $out]
}

proc failed_checks_tsv {out} {
    set f [open [file join $out report.tsv]]
    gets $f header
    set cols [split $header \t]
    set ci [lsearch $cols check]
    set ri [lsearch $cols result]
    set failed {}
    set rows 0
    while {[gets $f line] >= 0} {
        set v [split $line \t]
        incr rows
        if {[lindex $v $ri] eq "FAIL" && [lindex $v $ci] ni $failed} { lappend failed [lindex $v $ci] }
    }
    close $f
    return [list $failed $rows]
}

# ---------------------------------------------------------------- unit tests
foreach f [lsort [glob -nocomplain [file join $root tests unit *.tcl]]] {
    source $f
}

# ---------------------------------------------------------------- references
foreach labdir [lsort [glob -nocomplain -type d [file join $root labs *]]] {
    set lab [lindex [split [file tail $labdir] -] 0]
    if {![file exists [file join $labdir check.tcl]] || ![file isdirectory [file join $labdir ref]]} continue
    test "lab$lab reference passes its own lab" [list apply {{lab labdir} {
        lassign [grade $lab [file join $labdir ref] ref-lab$lab --quick] code stdout stderr out
        assert {$code == 0} "exit $code; [lindex [split [string trim $stderr] \n] end]; failed: [lindex [failed_checks_tsv $out] 0]"
        lassign [failed_checks_tsv $out] fails rows
        assert {$rows > 0} "report has no rows"
        return "$rows rows"
    }} $lab $labdir]
}

# ---------------------------------------------------------------- hand-over views
test "views: symbols netlist as their subcircuits, Verilog-A models compile and run" {
    global root
    if {[catch {exec make -C $root -s -f mk/views.mk views-test 2>@1} out]} { error [lindex [split $out \n] end] }
    assert {[string match "*symbols: netlist lines ok*" $out]} "xschem netlist lines: $out"
    assert {[regexp {RESULT va op1db (-?[0-9.]+) dBm} $out -> p] && $p >= [dalab::spec::limit p1db]} "the da_amp model compresses below the P1dB row: $out"
    # every LEF pin says its direction and use (a placer needs both)
    foreach lef [glob [file join $root views * *.lef]] {
        set f [open $lef]; set text [read $f]; close $f
        set pins [regexp -all -inline {PIN (\S+)\n\s+DIRECTION \S+ ;\n\s+USE \S+ ;} $text]
        assert {[llength $pins] / 2 == [regexp -all {\n\s+PIN } $text]} "[file tail $lef]: a pin without DIRECTION/USE"
    }
    return [string map {\n "; "} [string trim $out]]
}

# ---------------------------------------------------------------- planted faults
foreach casedir [lsort [glob -nocomplain -type d [file join $root tests cases * *]]] {
    set labname [file tail [file dirname $casedir]]
    set lab [string range $labname 3 end]
    set expect [string trim [lindex [split [string trim [read [set ch [open [file join $casedir expect]]]][close $ch]] \n] 0]]
    test "$labname/[file tail $casedir] fails only '$expect'" [list apply {{lab casedir expect} {
        set name [file tail [file dirname $casedir]]-[file tail $casedir]
        lassign [grade $lab $casedir $name --quick] code stdout stderr out
        if {[string match ungradable:* $expect]} {
            set why [string trim [string range $expect 11 end]]
            assert {$code == 2} "expected exit 2 (cannot grade), got $code"
            assert {[string first $why $stderr] >= 0} "reason '$why' not in: [string trim $stderr]"
            assert {[string first "\n    while" $stderr] < 0} "a Tcl stack trace reached the student"
            return [string trim $stderr]
        }
        assert {$code == 1} "expected exit 1 (a check fails), got $code: [string trim $stderr]"
        lassign [failed_checks_tsv $out] fails rows
        assert {[lsort $fails] eq [lsort $expect]} "failed checks are {$fails}, expected only {$expect}"
        if {[llength $expect] > 1} {
            assert {[file exists [file join $casedir why]]} "a case failing several checks needs a why file"
        }
        return "failed: $fails"
    }} $lab $casedir $expect]
}

puts "$passed passed, $failed failed"
exit [expr {$failed ? 1 : 0}]
