# Sandbox for student Magic Tcl layout scripts (runs inside Magic 8.3).
#
#   source lib/magic/sandbox.tcl
#   set r [obl::sandbox::run <script.tcl> -procs {name ...} -roots {dir ...} -vars {var ...} \
#              -preset {var value ...}]
#
# The script is evaluated in a safe child interpreter (interp create -safe).
# Only these commands reach Magic, through aliases with argument checks:
#   box paint erase label port load edit getcell select move copy property
#   units identify rotate sideways upsidedown magic::gencell_create
# plus the lab procs named by -procs (defined in the master, e.g. cells.tcl;
# namespace-qualified names such as spiral::model are allowed),
# puts (stdout only) and source (files under one of -roots only).  Tcl's
# safe core (set expr proc for foreach dict list string ...) is there as
# usual.  Any other command (exec open file socket cd glob exit, Magic's
# writeall gds drc extract tech shell ...) is refused: the run stops with
#   RESULT reject "command 'exec' is not allowed in the layout sandbox (line 12)"
# A Tcl error in the script gives  RESULT build error "<message> (line N)".
#
# -preset sets global variables of the script before it runs (e.g. the lab's
# spiral_table).  Returns a dict: status ok|reject|error, reason,
# vars {name value ...} (values of the -vars variables at the end, if set).

namespace eval ::obl::sandbox {
    variable magic_cmds {box paint erase label port load edit getcell select move copy
        property units identify rotate sideways upsidedown}
    variable devices {sky130_fd_pr__nfet_01v8 sky130_fd_pr__res_generic_po
        sky130_fd_pr__res_high_po_0p35 sky130_fd_pr__res_high_po_0p69
        sky130_fd_pr__res_high_po_1p41 sky130_fd_pr__res_high_po_2p85
        sky130_fd_pr__res_high_po_5p73 sky130_fd_pr__cap_mim_m3_1}
    variable child ""
    variable rejected ""
    variable roots {}
    variable line 0
}

proc ::obl::sandbox::reject {why} {
    variable rejected
    if {$rejected eq ""} { set rejected $why }
    return -code error "OBL_REJECT: $why"
}

proc ::obl::sandbox::plainname {cmd name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        reject "$cmd: cell name '$name' must be a plain identifier (no paths)"
    }
}

# generic guard: no argument may look like a path or carry Tcl/shell syntax
proc ::obl::sandbox::guard_args {cmd args} {
    foreach a $args {
        if {[regexp {[/\\~$\[\]]} $a] || [string match *..* $a]} {
            reject "$cmd: argument '$a' is not allowed (paths and substitutions are refused)"
        }
    }
}

proc ::obl::sandbox::magic_cmd {cmd args} {
    switch -- $cmd {
        load - getcell {
            set n [lindex $args 0]
            plainname $cmd $n
            if {$cmd eq "load" && [llength $args] > 1} {
                foreach a [lrange $args 1 end] {
                    if {$a ni {-silent -force}} { reject "load: option '$a' is not allowed" }
                }
            }
            if {$cmd eq "getcell"} {
                foreach a [lrange $args 1 end] {
                    if {![regexp {^(0|90|180|270|v|h|90h|90v|180h|180v|270h|270v|child|parent|[-0-9.]+(um)?)$} $a]} {
                        reject "getcell: argument '$a' is not allowed"
                    }
                }
            }
        }
        edit {
            if {[llength $args]} { reject "edit takes no arguments here" }
        }
        select {
            set sub [lindex $args 0]
            if {$sub ni {{} top cell area clear box visible more less bbox chunk region net}} {
                reject "select $sub is not allowed (only top/cell/area/clear/box/visible/...)"
            }
            guard_args select {*}$args
        }
        property {
            set key [lindex $args 0]
            if {[regexp {^(GDS_|LEF|MASKHINTS)} $key] || $key in {device gencell parameters library FIXED_BBOX}} {
                reject "property $key is not allowed"
            }
            guard_args property {*}$args
        }
        default {
            guard_args $cmd {*}$args
        }
    }
    return [uplevel #0 [list $cmd {*}$args]]
}

proc ::obl::sandbox::gencell {args} {
    variable devices
    lassign $args type lib params
    if {$type ni $devices} { reject "magic::gencell_create: device '$type' is not one of the lab devices" }
    if {$lib ne "sky130"} { reject "magic::gencell_create: library must be sky130" }
    if {[catch {dict size $params}]} { reject "magic::gencell_create: parameters must be a dict" }
    return [magic::gencell_create {*}$args]
}

proc ::obl::sandbox::lab_proc {name args} {
    return [uplevel #0 [list $name {*}$args]]
}

proc ::obl::sandbox::sb_puts {args} {
    if {[llength $args] == 1} { puts "  [lindex $args 0]"; return }
    if {[llength $args] == 2 && [lindex $args 0] eq "-nonewline"} { puts -nonewline [lindex $args 1]; return }
    if {[llength $args] == 2 && [lindex $args 0] eq "stdout"} { puts "  [lindex $args 1]"; return }
    reject "puts to a channel other than stdout"
}

proc ::obl::sandbox::sb_source {path} {
    variable roots
    variable child
    set p [file normalize $path]
    set ok 0
    foreach r $roots {
        set r [file normalize $r]
        if {[string first "$r/" $p] == 0} { set ok 1 }
    }
    if {!$ok} { reject "source of '$path' (outside the lab folders)" }
    if {![file isfile $p]} { return -code error "source: no file $path" }
    # the lab's own proc library is already loaded in the master: nothing to do
    if {[file tail $p] eq "cells.tcl"} { return }
    set f [open $p]; set body [read $f]; close $f
    return [$child eval $body]
}

proc ::obl::sandbox::sb_unknown {cmd args} {
    reject "command '$cmd' is not allowed in the layout sandbox"
}

proc ::obl::sandbox::run {script args} {
    variable magic_cmds
    variable child
    variable rejected ""
    variable roots
    set opts [dict merge {-procs {} -roots {} -vars {} -preset {}} $args]
    set roots [concat [dict get $opts -roots] [list [file dirname [file normalize $script]]]]

    set child [interp create -safe]
    foreach c $magic_cmds { $child alias $c ::obl::sandbox::magic_cmd $c }
    $child eval {namespace eval magic {}}
    $child alias magic::gencell_create ::obl::sandbox::gencell
    foreach p [dict get $opts -procs] {
        set ns [namespace qualifiers $p]
        if {$ns ne ""} { $child eval [list namespace eval $ns {}] }
        $child alias $p ::obl::sandbox::lab_proc $p
    }
    dict for {v val} [dict get $opts -preset] { $child eval [list set ::$v $val] }
    $child alias puts ::obl::sandbox::sb_puts
    $child alias source ::obl::sandbox::sb_source
    $child alias unknown ::obl::sandbox::sb_unknown
    interp limit $child command -value 50000000
    interp limit $child time -seconds [expr {[::tcl::clock::seconds] + 600}]

    set f [open $script]; set text [read $f]; close $f
    set status ok; set reason ""
    # evaluate top-level command by top-level command to know the line
    set cmd ""; set start 1; set lno 0
    foreach ln [split $text \n] {
        incr lno
        if {$cmd eq ""} { set start $lno }
        append cmd $ln \n
        if {![info complete $cmd]} { continue }
        if {[string trim $cmd] eq ""} { set cmd ""; continue }
        set rc [catch {$child eval $cmd} msg eopts]
        set where "line $start"
        if {$rc == 1} {
            set ei [dict get $eopts -errorinfo]
            # innermost procedure of the student's own (not the sandbox's)
            foreach {- pn pl} [regexp -all -inline {\(procedure "([^"]+)" line (\d+)\)} $ei] {
                set tail [namespace tail $pn]
                if {[string match ::obl::* $pn] || [info procs ::obl::sandbox::$tail] ne ""} { continue }
                append where ", in proc $pn line $pl"
                break
            }
        }
        if {$rejected ne ""} {
            set status reject; set reason "$rejected ($where)"
            break
        }
        if {$rc == 1} {
            set status error; set reason "[string map {\" '} $msg] ($where)"
            break
        }
        set cmd ""
    }
    if {$status eq "ok" && [string trim $cmd] ne ""} {
        set status error; set reason "incomplete command at line $start"
    }
    set vars {}
    foreach v [dict get $opts -vars] {
        if {[$child eval [list info exists $v]]} { dict set vars $v [$child eval [list set $v]] }
    }
    interp delete $child
    return [dict create status $status reason $reason vars $vars]
}
