# netgen LVS wrapper for the layout labs (tclsh 8.6, needs tcllib json).
#
#   source lib/magic/lvs.tcl
#   set r [obl::lvs::run <cell> <layout.spice> <schematic.spice> <outdir>]
#   puts [obl::lvs::result_line $r]
#
# or as a script:
#   tclsh lib/magic/lvs.tcl <cell> <layout.spice> <schematic.spice> <outdir>
#
# Runs
#   netgen -batch lvs "lay cell" "sch cell" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl out.txt -json
# and reads out.json (top cell entry) plus the "Final result" of out.txt into a dict:
#   match        yes|no     unique match AND no property errors AND pins equal
#   unique       yes|no     netgen "Circuits match uniquely"
#   devices      {lay sch}  device counts of the top cell (after netgen's merging)
#   nets         {lay sch}
#   badnets      count of net classes that do not match
#   baddevices   count of device classes that do not match
#   property_errors  count of device pairs with property errors
#   pins         ok|mismatch    pin lists equal (as sets, "(no pin)" = missing)
#   pin_detail   the two pin lists when they differ
#   final        netgen's final-result text
#   seconds      wall time of the netgen run

package require json

namespace eval ::obl::lvs {
    variable setup [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
        sky130A libs.tech netgen sky130A_setup.tcl]
}

proc ::obl::lvs::run {cell lay sch outdir} {
    variable setup
    file mkdir $outdir
    set txt [file join $outdir $cell.lvs.txt]
    set jsn [file join $outdir $cell.lvs.json]
    file delete -force $txt $jsn
    set t0 [clock milliseconds]
    set rc [catch {exec netgen -batch lvs "$lay $cell" "$sch $cell" $setup $txt -json \
        >& [file join $outdir $cell.lvs.log]} err]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set r [dict create cell $cell match no unique no devices {} nets {} badnets 0 \
        baddevices 0 property_errors 0 pins mismatch pin_detail {} final "" seconds $secs]
    if {![file exists $txt] || ![file exists $jsn]} {
        dict set r final "netgen produced no report ($err)"
        return $r
    }
    set f [open $txt]; set report [read $f]; close $f
    set final ""
    regexp -line {^Final result:\s*(.*)$} $report -> final
    dict set r final [string trim $final]
    set f [open $jsn]; set data [::json::json2dict [read $f]]; close $f
    # the top cell's entry: the one whose name pair is {cell cell} (last one otherwise)
    set top {}
    foreach e $data {
        if {[dict exists $e name]} {
            set top $e
            if {[lindex [dict get $e name] 0] eq $cell} { break }
        }
    }
    if {$top eq {}} {
        dict set r final "no top-cell entry in $jsn ($final)"
        return $r
    }
    set cnt {}
    foreach side [dict get $top devices] {
        set n 0
        foreach d $side { incr n [lindex $d 1] }
        lappend cnt $n
    }
    dict set r devices $cnt
    if {[dict exists $top nets]} { dict set r nets [dict get $top nets] }
    if {[dict exists $top badnets]} { dict set r badnets [llength [dict get $top badnets]] }
    if {[dict exists $top badelements]} { dict set r baddevices [llength [dict get $top badelements]] }
    if {[dict exists $top properties]} { dict set r property_errors [llength [dict get $top properties]] }
    if {[dict exists $top pins]} {
        lassign [dict get $top pins] p1 p2
        if {[lsort $p1] eq [lsort $p2] && [lsearch $p1 "(no pin)"] < 0} {
            dict set r pins ok
        } else {
            dict set r pin_detail [list $p1 $p2]
        }
    }
    # netgen's uniqueness is also stated as "Netlists match uniquely" when only
    # property or pin errors remain; count that as unique topology.
    if {[regexp {Netlists match uniquely|Circuits match uniquely} $report]} { dict set r unique yes }
    if {[dict get $r unique] eq "yes" && [dict get $r property_errors] == 0 \
            && [dict get $r pins] eq "ok" && [dict get $r badnets] == 0 && [dict get $r baddevices] == 0 \
            && [regexp {Circuits match uniquely} $final]} {
        dict set r match yes
    }
    return $r
}

proc ::obl::lvs::result_line {r} {
    set m [expr {[dict get $r match] eq "yes" ? "match" : "mismatch"}]
    set d [format "unique=%s devices=%s nets=%s badnets=%d baddevices=%d property_errors=%d pins=%s" \
        [dict get $r unique] [join [dict get $r devices] /] [join [dict get $r nets] /] \
        [dict get $r badnets] [dict get $r baddevices] [dict get $r property_errors] [dict get $r pins]]
    if {[dict get $r pins] ne "ok" && [dict get $r pin_detail] ne {}} {
        append d " pin_lists=\{[join [lindex [dict get $r pin_detail] 0] ,]\}/\{[join [lindex [dict get $r pin_detail] 1] ,]\}"
    }
    if {$m eq "mismatch"} { append d " final=\"[dict get $r final]\"" }
    return "RESULT lvs [dict get $r cell] $m $d"
}

if {[info exists ::argv0] && [file tail $::argv0] eq "lvs.tcl" && [llength $::argv] == 4} {
    lassign $::argv cell lay sch outdir
    set r [::obl::lvs::run $cell $lay $sch $outdir]
    puts [::obl::lvs::result_line $r]
    exit [expr {[dict get $r match] eq "yes" ? 0 : 1}]
}
