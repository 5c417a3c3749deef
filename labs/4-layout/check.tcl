# Lab 4 (part 1) checker: the amplifier's cells drawn in Magic Tcl, each DRC-clean on the
# full deck, LVS-clean against its schematic, and the spiral's drawn geometry tied to the
# parameters its lumped model uses. The flow itself lives in layout/run_cell_checks.tcl
# (sandboxed build in Magic, DRC, extraction, netgen LVS, geometry read-back).
namespace eval lab {
    variable title "Layout: cells and the whole amplifier in Magic Tcl, DRC, LVS, the spirals' geometry and the area"
    variable default_corners {}
    variable checks {
        drc      "drc(full) on each cell: error count from 'drc listall why', every rule that fires is printed"
        lvs      "netgen LVS of each cell's ext2spice netlist against its schematic: unique match, pins, device sizes, no property errors"
        geometry "each spiral read back from the layout (turns, width, spacing, inner/outer diameter, path length) against its row of spirals.csv and lib/spiral.tcl's model"
        area     "bounding box of the whole amplifier da_amp (part 2) against the area row"
    }
    variable timeout 600
}

proc lab::grade {ctx} {
    variable timeout
    set sub [dict get $ctx submission]
    if {[file isfile $sub]} { set sub [file dirname $sub] }
    if {![file isfile [file join $sub layout.tcl]]} {
        dalab::ungradable "missing file layout.tcl in [file tail $sub] (the handout lists the files to submit)"
    }
    set build [file join [dict get $ctx out] layout]
    set driver [file join [dict get $ctx labdir] layout run_cell_checks.tcl]
    puts stderr "Lab 4: sandboxed build, DRC, extraction, LVS and geometry in $build"
    set rc [catch {exec timeout -k 5 $timeout tclsh $driver $sub $build 2>@1} log opts]
    set f [open [file join [dict get $ctx out] flow.log] w]; puts $f $log; close $f
    if {$rc && [lindex [dict get $opts -errorcode] 2] == 124} {
        dalab::ungradable "the layout flow did not finish within $timeout s"
    }
    set results {}
    foreach line [split $log \n] {
        if {![string match "RESULT *" $line]} continue
        if {[catch {lrange $line 1 end} fields]} continue
        lappend results $fields
    }
    foreach r $results {
        lassign $r kind a b
        if {$kind eq "reject"} { dalab::ungradable "layout.tcl: $a" }
        if {$kind eq "build" && $a eq "error"} { dalab::ungradable "layout.tcl: $b" }
    }
    set times {}
    set devs {}
    set rules {}
    foreach r $results {
        lassign $r kind a b c
        if {$kind eq "drc_rule"} { dict lappend rules $a "$b ($c)" }
    }
    set seen 0
    set measured {}
    foreach r $results { if {[lindex $r 0] eq "geom"} { lappend measured [lindex $r 1] } }
    foreach r $results {
        set kind [lindex $r 0]
        switch -- $kind {
            drc {
                lassign $r - cell count
                set note [expr {[dict exists $rules $cell] ? "rules: [join [dict get $rules $cell] {; }]" : ""}]
                dalab::report::row drc $cell $count drc_errors $note
                incr seen
            }
            lvs {
                lassign $r - cell verdict
                set detail [join [lrange $r 3 end] " "]
                dalab::report::row_compare lvs $cell $verdict "" "unique match" \
                    "matches its schematic, pins and sizes" [expr {$verdict eq "match"}] $detail
                incr seen
            }
            geom {
                lassign $r - spiral param drawn declared tol
                set ok [expr {[string is double -strict $drawn] && [string is double -strict $declared]
                    && [string is double -strict $tol] && abs($drawn - $declared) <= $tol}]
                set unit [expr {$param eq "turns" ? "" : "um"}]
                dalab::report::row_compare geometry "$spiral $param" $drawn $unit "[dalab::fmt $declared] +- $tol" \
                    "drawn spiral ties to spirals.csv and the model" $ok
                incr seen
            }
            geometry {
                # per-spiral verdict without geom rows (cell missing, unreadable)
                lassign $r - spiral verdict why
                if {$verdict eq "fail" && $why ne "" && $spiral ni $measured} {
                    dalab::report::row_compare geometry $spiral fail "" "drawn from its table row" \
                        "drawn spiral ties to spirals.csv and the model" 0 $why
                    incr seen
                }
            }
            deviation {
                lassign $r - cell inst param from to why
                lappend devs "$cell $inst $param $from -> $to ($why)"
            }
            time { lappend times "[lindex $r 1] [lindex $r 2] s" }
            area {
                lassign $r - cell w h
                set area_seen 1
                dalab::report::row area "$cell bounding box" [expr {$w * $h / 1e6}] area \
                    [format "%.1f x %.1f um" $w $h]
            }
        }
    }
    if {![info exists area_seen]} { dalab::report::row_error area "da_amp" "no da_amp cell was drawn" area }
    if {!$seen} { dalab::ungradable "the layout flow printed no results (see [dict get $ctx out]/flow.log)" }
    foreach d $devs { dalab::report::note "schematic differs from da_amp: $d" }
    dalab::report::note "wall times: [join $times {, }]"
}
