# The specification table (spec/spec.csv): the one place every limit lives.
package require csv

namespace eval dalab::spec {
    variable rows {}      ;# id -> dict of columns
    variable order {}
}

proc dalab::spec::load {{path ""}} {
    variable rows
    variable order
    if {$path eq ""} { set path [file join $::dalab::root spec spec.csv] }
    set f [open $path r]
    set lines [split [string trim [read $f]] \n]
    close $f
    set head [csv::split [lindex $lines 0]]
    set rows {}
    set order {}
    foreach line [lrange $lines 1 end] {
        if {[string trim $line] eq ""} continue
        set rec {}
        foreach k $head v [csv::split $line] { dict set rec $k $v }
        dict set rows [dict get $rec id] $rec
        lappend order [dict get $rec id]
    }
    return $order
}

proc dalab::spec::get {id {field ""}} {
    variable rows
    if {![dict size $rows]} { load }
    if {![dict exists $rows $id]} { error "spec table has no row '$id'" }
    if {$field eq ""} { return [dict get $rows $id] }
    return [dict get $rows $id $field]
}

proc dalab::spec::limit {id} { return [get $id limit] }

# Limit as the report shows it: ">= 5 dB", "<= -10 dB"
proc dalab::spec::limit_text {id} {
    set r [get $id]
    set op [expr {[dict get $r kind] eq "min" ? ">=" : "<="}]
    set u [dict get $r unit]
    if {$u eq "-"} { set u "" }
    return [string trim "$op [dict get $r limit] $u"]
}

# Does a measured value meet the row's limit?
proc dalab::spec::meets {id value} {
    if {![string is double -strict $value]} { return 0 }
    set r [get $id]
    if {[dict get $r kind] eq "min"} { return [expr {$value >= [dict get $r limit]}] }
    return [expr {$value <= [dict get $r limit]}]
}

# Margin in the row's unit, positive when inside the limit.
proc dalab::spec::margin {id value} {
    set r [get $id]
    set l [dict get $r limit]
    if {[dict get $r kind] eq "min"} { return [expr {$value - $l}] }
    return [expr {$l - $value}]
}

proc dalab::spec::ids {{lab ""}} {
    variable order
    variable rows
    if {![llength $order]} { load }
    if {$lab eq ""} { return $order }
    set out {}
    foreach id $order { if {[dict get $rows $id lab] == $lab} { lappend out $id } }
    return $out
}
