# Lab 4 checker: the amplifier's cells and the whole block da_amp drawn in Magic Tcl,
# each DRC-clean on the full deck and LVS-clean against its schematic, the spirals' drawn
# geometry tied to the parameters their lumped model uses, the block's area, and the
# extracted block re-simulated in Lab 3's bench. The layout flow lives in
# layout/run_cell_checks.tcl (sandboxed build in Magic, DRC, extraction, netgen LVS,
# geometry read-back); the post-layout runs are lab::postlayout below.
package require dalab::spiral

namespace eval lab {
    variable title "Layout: cells and the whole amplifier in Magic Tcl, DRC, LVS, the spirals' geometry, area and post-layout figures"
    variable default_corners {}
    variable checks {
        drc      "drc(full) on each cell: error count from 'drc listall why', every rule that fires is printed"
        lvs      "netgen LVS of each cell's ext2spice netlist against its schematic: unique match, pins, device sizes, no property errors"
        geometry "each spiral read back from the layout (turns, width, spacing, inner/outer diameter, path length) against its row of spirals.csv and lib/spiral.tcl's model"
        area     "bounding box of the whole amplifier da_amp (part 2) against the area row"
        postlayout "the extracted da_amp (parasitic C; spirals as the lab's model of the geometry read back from the layout) in Lab 3's bench at tt 27C, ss 125C and ff -40C, 1.8 V: Lab 3's S-parameter, stability and current rows"
    }
    # the extracted block runs in Lab 3's bench at Lab 3's quick conditions
    variable post_conditions {{tt 27 1.8} {ss 125 1.8} {ff -40 1.8}}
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
    postlayout $ctx $build $results
    if {![info exists area_seen]} { dalab::report::row_error area "da_amp" "no da_amp cell was drawn" area }
    if {!$seen} { dalab::ungradable "the layout flow printed no results (see [dict get $ctx out]/flow.log)" }
    foreach d $devs { dalab::report::note "schematic differs from da_amp: $d" }
    dalab::report::note "wall times: [join $times {, }]"
}

# Post-layout simulation of the whole amplifier: the flat extracted netlist with
# the parasitic capacitance Magic finds (no parasitic resistance), each spiral -- it
# extracts as a wire and its 1 um rm5 lead -- replaced by the L and R of the lab's
# model of the geometry read back from the layout (a spiral drawn short is simulated
# short); its capacitance to substrate is already in the extraction.  Lab 3's corner
# bench at Lab 3's quick conditions, without the compression sweep: on the finger-level extracted netlist it ran
# for over 20 minutes, and output P1dB is set by the cell current, which the run's
# operating point gives.
proc lab::postlayout {ctx build results} {
    variable post_conditions
    set cond "[llength $post_conditions] conditions, extracted"
    set rows {gain s21_min_db gain  flatness flatness_db flatness  s11 s11_max_db s11
        s22 s22_max_db s22  s12 s12_max_db s12  stability mu_min stability  current idd_ma current}
    set flat [file join $build da_amp_flat.spice]
    set hier [file join $build da_amp.spice]
    set fail {apply {{rows cond why} {
        foreach {- key spec} $rows { dalab::report::row_error postlayout "$spec, $cond" $why $spec }
    }}}
    if {![file isfile $flat] || ![file isfile $hier]} {
        {*}$fail $rows $cond "no extracted da_amp (the layout has no cell da_amp)"
        return
    }
    # the spirals as drawn: turns, width, spacing, din read back by the geometry step
    set drawn {}
    set metal {}
    foreach r $results {
        switch -- [lindex $r 0] {
            geom   { dict set drawn [lindex $r 1] [lindex $r 2] [lindex $r 3] }
            spiral { dict set metal spiral_[lindex $r 1] [dict get [lindex $r 2] metal] }
        }
    }
    set out [file join [dict get $ctx out] postlayout]
    file mkdir $out
    set csv "name,turns,width,spacing,din,metal\n"
    dict for {sp g} $drawn {
        if {![dict exists $metal $sp]} continue
        set row [list $sp]
        foreach k {turns width spacing din} {
            if {![dict exists $g $k] || ![string is double -strict [dict get $g $k]]} { set row {}; break }
            lappend row [dict get $g $k]
        }
        if {[llength $row]} { append csv [join [concat $row [list [dict get $metal $sp]]] ,] \n }
    }
    dalab::ngspice::write_file [file join $out spirals_drawn.csv] $csv
    set spirals [file join $out spirals_lr.sp]
    if {[catch {
        spiral::write_file $spirals [file join $out spirals_drawn.csv]
        set lr [lsearch -all -inline -not -glob [split [dalab::ngspice::read_file $spirals] \n] "Csub_*"]
        dalab::ngspice::write_file $spirals [join $lr \n]
    } msg]} {
        {*}$fail $rows $cond "spirals as drawn: $msg"
        return
    }
    set have [lmap r [spiral::read_csv [file join $out spirals_drawn.csv]] {dict get $r name}]
    # which spiral each pair of nets is: from the hierarchical (LVS) extraction
    set pairs {}
    foreach ln [split [dalab::ngspice::read_file $hier] \n] {
        if {[regexp {^X\S+\s+(\S+)\s+(\S+)\s+(spiral_\S+)\s*$} $ln -> a b c] && $c in $have} {
            dict set pairs "$a $b" $c
        }
    }
    set body {}
    set k 0
    foreach ln [split [dalab::ngspice::read_file $flat] \n] {
        if {[regexp {^R\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__res_generic_m[45]\s} $ln -> a b] && [dict exists $pairs "$a $b"]} {
            set ln "Xspiral_[incr k] $a $b vss [dict get $pairs "$a $b"]"
        }
        if {[regexp -nocase {^\.end\s*$} $ln]} continue
        lappend body [regsub -all {\mVSUBS\M} $ln vss]
    }
    if {$k != [dict size $pairs]} {
        {*}$fail $rows $cond "found $k of the [dict size $pairs] spirals in the flat extraction"
        return
    }
    set net [file join $out da_amp_post.sp]
    dalab::ngspice::write_file $net ".subckt da_amp in out vdd vss\n[join $body \n]\n.ends da_amp\n"
    # the layout's label text reaches this netlist: hold it to the deck rules
    dalab::sandbox::load_deck $net [dict get $ctx labdir]
    set lab3 [file join [file dirname [dict get $ctx labdir]] 3-amplifier benches]
    set template [dalab::ngspice::read_file [file join $lab3 corner.sp]]
    set jobs {}
    foreach c $post_conditions {
        lassign $c corner temp vdd
        set name "$corner ${temp}C $vdd V extracted"
        set rundir [file join $out run-$corner-$temp-$vdd]
        dalab::ngspice::prepare $rundir [dalab::ngspice::fill $template [dict create \
            KIT_LIB [dalab::ngspice::kit_lib] CORNER $corner TEMP $temp VDD $vdd \
            SUBMISSION $net SPIRALS $spirals P1DB ""]]
        lappend jobs [dict create name $name rundir $rundir]
    }
    puts stderr "Lab 4: post-layout simulation of the extracted da_amp ($k spirals as drawn)"
    set runs [dalab::ngspice::run_jobs $jobs 300 "run"]
    foreach job $jobs {
        set name [dict get $job name]
        set res [dict get $runs $name]
        set why [dalab::ngspice::why $res]
        if {$why eq "" && [dalab::ngspice::value $res s21_min_db] eq ""} { set why "the S-parameter analysis printed no figures" }
        if {$why ne ""} { {*}$fail $rows $name $why; continue }
        foreach {- key spec} $rows {
            set v [dalab::ngspice::value $res $key]
            if {$v eq ""} {
                dalab::report::row_error postlayout "$spec, $name" [dalab::ngspice::first_error $res] $spec
            } else {
                set note [expr {$spec eq "stability" ? "Rollett K min [dalab::fmt [dalab::ngspice::value $res k_min]]" : ""}]
                dalab::report::row postlayout "$spec, $name" $v $spec $note
            }
        }
    }
}
