# The grade report: one row per check and condition, measured figure beside the limit
# and the brief's figure; the same rows as TSV; a datasheet (min/typ/max over conditions).

namespace eval dalab::report {
    variable rows {}
    variable lab ""
    variable title ""
    variable outdir ""
    variable notes {}
    variable columns {check condition measured unit limit brief result spec note}
}

proc dalab::report::start {labid labtitle dir} {
    variable rows {}
    variable notes {}
    variable lab $labid
    variable title $labtitle
    variable outdir $dir
    file mkdir $dir
}

proc dalab::report::note {text} {
    variable notes
    lappend notes $text
}

proc dalab::report::_add {check cond measured unit limit brief ok spec note} {
    variable rows
    set result [expr {$ok ? "PASS" : "FAIL"}]
    lappend rows [dict create check $check condition $cond measured $measured unit $unit \
        limit $limit brief $brief result $result spec $spec note $note]
    return $ok
}

# A row held against a spec-table row. Returns 1 when it passes.
proc dalab::report::row {check cond measured specid {note ""}} {
    set r [dalab::spec::get $specid]
    set ok [dalab::spec::meets $specid $measured]
    set u [dict get $r unit]
    return [_add $check $cond [dalab::fmt $measured] [expr {$u eq "-" ? "" : $u}] \
        [dalab::spec::limit_text $specid] [dict get $r brief] $ok $specid $note]
}

# A row whose limit is another measurement (comparisons between two sections).
proc dalab::report::row_compare {check cond measured unit limit_text brief ok {note ""}} {
    return [_add $check $cond [dalab::fmt $measured] $unit $limit_text $brief $ok "" $note]
}

# A row that could not be measured (simulation failed or timed out): a FAIL with the reason.
proc dalab::report::row_error {check cond reason {specid ""}} {
    set limit ""
    set brief ""
    set unit ""
    if {$specid ne ""} {
        set limit [dalab::spec::limit_text $specid]
        set brief [dalab::spec::get $specid brief]
    }
    return [_add $check $cond "not measured" $unit $limit $brief 0 $specid $reason]
}

proc dalab::report::failed_checks {} {
    variable rows
    set out {}
    foreach r $rows {
        if {[dict get $r result] eq "FAIL" && [dict get $r check] ni $out} { lappend out [dict get $r check] }
    }
    return $out
}

proc dalab::report::_clean {s} { return [string map {\t " " \n " "} $s] }

proc dalab::report::write {} {
    variable rows
    variable columns
    variable outdir
    variable lab
    variable title
    variable notes
    # TSV: stable column order, header line
    set f [open [file join $outdir report.tsv] w]
    puts $f [join $columns \t]
    foreach r $rows {
        set vals {}
        foreach c $columns { lappend vals [_clean [dict get $r $c]] }
        puts $f [join $vals \t]
    }
    close $f
    # text: one row per check and condition; long conditions wrap under the check
    set txt "Lab $lab: $title\n"
    set fmtline "%-12s %-46s %16s  %-12s %-22s %s"
    append txt [format $fmtline check condition measured limit "brief's figure" result]\n
    append txt [string repeat - 120]\n
    foreach r $rows {
        set m [string trim "[dict get $r measured] [dict get $r unit]"]
        append txt [format $fmtline [dict get $r check] [dict get $r condition] $m \
            [dict get $r limit] [dict get $r brief] [dict get $r result]]\n
        if {[dict get $r note] ne ""} { append txt "             [dict get $r note]\n" }
    }
    set failed [failed_checks]
    set checks {}
    foreach r $rows { if {[dict get $r check] ni $checks} { lappend checks [dict get $r check] } }
    set nrows [llength $rows]
    set nfail 0
    foreach r $rows { if {[dict get $r result] eq "FAIL"} { incr nfail } }
    append txt [string repeat - 120]\n
    foreach n $notes { append txt "note: $n\n" }
    append txt [format "Summary: %d checks, %d rows: %d rows passed, %d failed; checks failed: %s; grade %s\n" \
        [llength $checks] $nrows [expr {$nrows - $nfail}] $nfail \
        [expr {[llength $failed] ? [join $failed ", "] : "none"}] \
        [expr {[llength $failed] ? "FAIL" : "PASS"}]]
    set f [open [file join $outdir report.txt] w]
    puts -nonewline $f $txt
    close $f
    write_datasheet
    return $txt
}

# Datasheet: per spec row, min / typ / max over conditions and the worst condition.
# typ is the condition that names tt and 27 C (or the first one).
proc dalab::report::write_datasheet {} {
    variable rows
    variable outdir
    variable lab
    variable title
    set groups {}
    foreach r $rows {
        set key [list [dict get $r check] [dict get $r spec] [dict get $r unit]]
        if {![string is double -strict [dict get $r measured]]} continue
        dict lappend groups $key $r
    }
    set md "# Datasheet: Lab $lab, $title\n\nProduced by the checker from the rows of report.tsv.\n\n"
    append md "| check | min | typ | max | unit | limit | brief's figure | worst condition |\n"
    append md "|---|---|---|---|---|---|---|---|\n"
    dict for {key rs} $groups {
        lassign $key check spec unit
        set vals {}
        set typ ""
        set worst ""
        set worstm ""
        foreach r $rs {
            set v [dict get $r measured]
            lappend vals $v
            set c [dict get $r condition]
            if {$typ eq "" && [string match *tt* $c] && [string match *27* $c]} { set typ $v }
            if {$spec ne ""} {
                set m [dalab::spec::margin $spec $v]
                if {$worstm eq "" || $m < $worstm} { set worstm $m; set worst $c }
            }
        }
        if {$typ eq ""} { set typ [lindex $vals 0] }
        set r0 [lindex $rs 0]
        append md "| $check | [dalab::fmt [tcl::mathfunc::min {*}$vals]] | [dalab::fmt $typ] | [dalab::fmt [tcl::mathfunc::max {*}$vals]] | $unit | [dict get $r0 limit] | [dict get $r0 brief] | $worst |\n"
    }
    set f [open [file join $outdir datasheet.md] w]
    puts -nonewline $f $md
    close $f
}
