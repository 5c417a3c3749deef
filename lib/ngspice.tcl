# One ngspice runner: a deck in a run folder beside the kit's spinit, batch mode,
# bounded by a timeout, several runs in parallel up to the cores present.
# Benches print their figures as lines "RESULT name value ..." which are parsed here.

namespace eval dalab::ngspice {
    variable timeout 300       ;# seconds per run unless a lab asks otherwise
    variable running
    variable done
}

# The line that loads the kit models for one corner (once per run).
proc dalab::ngspice::kit_lib {} {
    return [file join [dalab::kit_root] libs.tech combined sky130.lib.spice]
}

# Fill a bench template: @KEY@ -> value.
proc dalab::ngspice::fill {template subs} {
    set map {}
    dict for {k v} $subs { lappend map @$k@ $v }
    set text [string map $map $template]
    if {[regexp {@[A-Z_]+@} $text left]} {
        error "bench template has an unfilled placeholder $left"
    }
    return $text
}

proc dalab::ngspice::read_file {path} {
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

proc dalab::ngspice::write_file {path text} {
    file mkdir [file dirname $path]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Write deck.sp into rundir with the kit's spinit as .spiceinit (without it ngspice
# picks other model bins, field-notes).
proc dalab::ngspice::prepare {rundir deck} {
    file mkdir $rundir
    write_file [file join $rundir deck.sp] $deck
    file copy -force [file join [dalab::kit_root] libs.tech ngspice spinit] \
        [file join $rundir .spiceinit]
    return $rundir
}

# Parse RESULT lines and errors out of an ngspice log.
proc dalab::ngspice::parse {log} {
    set results {}
    set errors {}
    foreach line [split $log \n] {
        set line [string trim $line]
        if {[regexp {^RESULT\s+(\S+)\s*(.*)$} $line -> name rest]} {
            dict lappend results $name [regexp -all -inline {\S+} $rest]
        } elseif {[regexp -nocase {^(error|.*fatal)|^\s*Error on line|no such vector|singular matrix|timestep too small|unknown subckt|could not find|unable to find} $line]} {
            lappend errors $line
        }
    }
    return [list $results $errors]
}

# Value of RESULT name (first occurrence, first field), or "" when absent.
proc dalab::ngspice::value {res name} {
    if {![dict exists $res results $name]} { return "" }
    set v [lindex [dict get $res results $name] 0 0]
    if {[string is double -strict $v]} { return $v }
    return ""
}

# Run jobs in parallel. jobs: list of dicts {name ... rundir ...}.
# Returns dict name -> {status ok|failed|timeout, results, errors, log, seconds, rundir}.
proc dalab::ngspice::run_jobs {jobs {timeout ""} {label ""}} {
    variable running
    variable done
    if {$timeout eq ""} { set timeout $::dalab::ngspice::timeout }
    set queue $jobs
    set total [llength $jobs]
    set finished 0
    set out {}
    array unset running
    set slots [dalab::ncores]
    # one ngspice per core, each single-threaded: ngspice 45 is built with OpenMP, and two
    # runs of two spinning threads each on a 2-core machine took 100 s instead of 9 s
    set ::env(OMP_NUM_THREADS) 1
    set t0 [clock milliseconds]
    while {[llength $queue] || [array size running]} {
        while {[llength $queue] && [array size running] < $slots} {
            set job [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set dir [dict get $job rundir]
            set cmd [list | timeout -k 5 $timeout ngspice -b deck.sp 2>@1]
            set here [pwd]
            cd $dir
            set chan [open $cmd r]
            cd $here
            fconfigure $chan -blocking 0
            set running($chan) [list $job [clock milliseconds] ""]
            fileevent $chan readable [list dalab::ngspice::_read $chan]
        }
        vwait ::dalab::ngspice::done
        set chan $done
        lassign $running($chan) job start log
        unset running($chan)
        fconfigure $chan -blocking 1
        set status ok
        if {[catch {close $chan} msg opts]} {
            set code [lindex [dict get $opts -errorcode] 2]
            set status [expr {$code == 124 || $code == 137 ? "timeout" : "failed"}]
        }
        set secs [expr {([clock milliseconds] - $start) / 1000.0}]
        write_file [file join [dict get $job rundir] ngspice.log] $log
        lassign [parse $log] results errors
        if {$status eq "ok" && ![dict size $results]} { set status failed }
        incr finished
        if {$label ne ""} {
            puts stderr [format "  \[%d/%d\] %s %s: %s (%.1f s)" $finished $total $label \
                [dict get $job name] $status $secs]
        }
        dict set out [dict get $job name] [dict create status $status results $results \
            errors $errors log $log seconds $secs rundir [dict get $job rundir] job $job]
    }
    return $out
}

proc dalab::ngspice::_read {chan} {
    variable running
    set data [read $chan]
    lset running($chan) 2 "[lindex $running($chan) 2]$data"
    if {[eof $chan]} {
        fileevent $chan readable {}
        set ::dalab::ngspice::done $chan
    }
}

# A one-line account of a failed run for the report ("" when the run printed results;
# a figure that is still missing is reported by the caller with first_error).
proc dalab::ngspice::why {res} {
    set st [dict get $res status]
    if {$st eq "timeout"} { return "simulation did not finish within the time limit (hung or too slow)" }
    set errs [dict get $res errors]
    if {$st eq "ok" && [dict size [dict get $res results]]} { return "" }
    if {[llength $errs]} { return "ngspice: [lindex $errs 0]" }
    return "ngspice stopped before printing results (see [dict get $res rundir]/ngspice.log)"
}

# The first error ngspice printed, for a figure a run did not print.
proc dalab::ngspice::first_error {res} {
    set errs [dict get $res errors]
    if {[llength $errs]} { return "ngspice: [lindex $errs 0]" }
    return "the bench printed no such figure (see [dict get $res rundir]/ngspice.log)"
}
