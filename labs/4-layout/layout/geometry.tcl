# Lab 4 flow: geometry check of the drawn spirals (tclsh 8.6).
#
#   tclsh geometry.tcl <builddir> <spiral_table.tcl>
#
# For every row of the spiral table (variable spiral_table: name -> {turns width
# spacing din metal}, written by the driver from spirals.csv) reads the spiral
# back from the built layout file spiral_<name>.mag -- the paint tiles Magic
# wrote, not the parameters -- and compares it with the row and with the lumped
# model the row feeds (lib/spiral.tcl, spiral::model).
#
# Measurement (all from the .mag tiles of the spiral metal plane):
#   body      the largest connected piece of spiral-metal tiles (metal5 + via4
#             for met5); the rm5 lead cuts the outer pad off, pad b is separate.
#   rays      from the centre of the body's bounding box, four rays (E N W S)
#             in the open centre; every metal run a ray crosses is one side.
#   turns     sides crossed / 4
#   width     run lengths along the rays (the one furthest from declared shown)
#   spacing   gaps between successive runs on a ray (idem; not reported below
#             1.25 turns, where no ray crosses two runs)
#   din       inner opening, min of (E+W, N+S) distances to the first runs
#   dout      max side of the body's bounding box
#   length    centre-line length = body area / width - width (square ends)
# Declared: turns, width, spacing, din from the table; dout and length from
# spiral::model (lib/spiral.tcl) for the row.
# Prints for each spiral RESULT geom <spiral> <param> <drawn> <declared> <tol>
# and RESULT geometry <spiral> pass | RESULT geometry <spiral> fail "<why>",
# then RESULT geometry pass|fail for all.

set here [file dirname [file normalize [info script]]]
source [file join $here .. .. .. lib spiral.tcl]
source [file join $here schematics.tcl]

namespace eval ::obl::geom {}
proc ::obl::geom::read_mag {path} {
    set f [open $path]; set text [read $f]; close $f
    set unit 0.01                  ;# sky130A lambda (um) without magscale
    if {[regexp -line {^magscale\s+(\d+)\s+(\d+)} $text -> n d]} {
        set unit [expr {0.01 * $n / $d}]
    }
    set layer ""
    set tiles {}
    foreach ln [split $text \n] {
        if {[regexp {^<< (\S+) >>} $ln -> layer]} { continue }
        if {[regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $ln -> a b c d]} {
            lappend tiles [list $layer $a $b $c $d]
        }
    }
    return [list $unit $tiles]
}

proc ::obl::geom::touch {r s} {
    lassign $r x1 y1 x2 y2; lassign $s u1 v1 u2 v2
    set ox [expr {min($x2, $u2) - max($x1, $u1)}]
    set oy [expr {min($y2, $v2) - max($y1, $v1)}]
    return [expr {($ox > 0 && $oy >= 0) || ($ox >= 0 && $oy > 0)}]
}

# runs of metal along a ray: tiles crossing the ray, distances from the centre
proc ::obl::geom::ray {rects cx cy dir} {
    set iv {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        switch $dir {
            E { if {$y1 < $cy && $cy < $y2 && $x2 > $cx} { lappend iv [list [expr {max($x1,$cx) - $cx}] [expr {$x2 - $cx}]] } }
            W { if {$y1 < $cy && $cy < $y2 && $x1 < $cx} { lappend iv [list [expr {$cx - min($x2,$cx)}] [expr {$cx - $x1}]] } }
            N { if {$x1 < $cx && $cx < $x2 && $y2 > $cy} { lappend iv [list [expr {max($y1,$cy) - $cy}] [expr {$y2 - $cy}]] } }
            S { if {$x1 < $cx && $cx < $x2 && $y1 < $cy} { lappend iv [list [expr {$cy - min($y2,$cy)}] [expr {$cy - $y1}]] } }
        }
    }
    set runs {}
    foreach i [lsort -real -index 0 $iv] {
        lassign $i a b
        if {[llength $runs] && $a <= [lindex $runs end 1]} {
            lset runs end 1 [expr {max($b, [lindex $runs end 1])}]
        } else {
            lappend runs [list $a $b]
        }
    }
    return $runs
}

proc ::obl::geom::measure {magfile metal} {
    lassign [read_mag $magfile] unit tiles
    switch -- $metal {
        met4 - m4 { set types {metal4 via3 via4} }
        default  { set types {metal5 via4} }
    }
    set rects {}
    foreach t $tiles {
        if {[lindex $t 0] in $types} { lappend rects [lrange $t 1 4] }
    }
    set n [llength $rects]
    if {$n == 0} { error "no $metal paint in $magfile" }
    # connected pieces (union-find)
    for {set i 0} {$i < $n} {incr i} { set par($i) $i }
    proc find {i} { upvar par par; while {$par($i) != $i} { set i $par($i) }; return $i }
    for {set i 0} {$i < $n} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            if {[touch [lindex $rects $i] [lindex $rects $j]]} {
                set a [find $i]; set b [find $j]
                if {$a != $b} { set par($a) $b }
            }
        }
    }
    set area {}
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rects $i] x1 y1 x2 y2
        dict incr area [find $i] [expr {($x2 - $x1) * ($y2 - $y1)}]
    }
    set best ""; set bestA -1
    dict for {k a} $area { if {$a > $bestA} { set best $k; set bestA $a } }
    set body {}
    for {set i 0} {$i < $n} {incr i} { if {[find $i] == $best} { lappend body [lindex $rects $i] } }
    set bx1 1e18; set by1 1e18; set bx2 -1e18; set by2 -1e18
    foreach r $body {
        lassign $r x1 y1 x2 y2
        set bx1 [expr {min($bx1,$x1)}]; set by1 [expr {min($by1,$y1)}]
        set bx2 [expr {max($bx2,$x2)}]; set by2 [expr {max($by2,$y2)}]
    }
    # ray origin: bbox centre, nudged off the tile grid
    set cx [expr {($bx1 + $bx2) / 2.0 + 0.25}]
    set cy [expr {($by1 + $by2) / 2.0 + 0.25}]
    foreach r $body {
        lassign $r x1 y1 x2 y2
        if {$x1 < $cx && $cx < $x2 && $y1 < $cy && $cy < $y2} { error "the spiral centre is not open" }
    }
    set sides 0; set widths {}; set gaps {}; set first {}
    foreach d {E N W S} {
        set runs [ray $body $cx $cy $d]
        incr sides [llength $runs]
        dict set first $d [expr {[llength $runs] ? [lindex $runs 0 0] : 0}]
        set prev ""
        foreach r $runs {
            lappend widths [expr {([lindex $r 1] - [lindex $r 0]) * $unit}]
            if {$prev ne ""} { lappend gaps [expr {([lindex $r 0] - $prev) * $unit}] }
            set prev [lindex $r 1]
        }
    }
    if {![llength $widths]} { error "no spiral sides found around the centre" }
    set wmean [expr {[::tcl::mathop::+ {*}$widths] / double([llength $widths])}]
    set din [expr {min([dict get $first E] + [dict get $first W], [dict get $first N] + [dict get $first S]) * $unit}]
    set areaum [expr {$bestA * $unit * $unit}]
    return [dict create unit $unit turns [expr {$sides / 4.0}] widths $widths gaps $gaps \
        din $din dout [expr {max($bx2 - $bx1, $by2 - $by1) * $unit}] \
        length [expr {$areaum / $wmean - $wmean}] area $areaum]
}

# value of the list furthest from the target (shows the worst one)
proc ::obl::geom::worst {vals target} {
    set w [lindex $vals 0]
    foreach v $vals { if {abs($v - $target) > abs($w - $target)} { set w $v } }
    return $w
}

proc ::obl::geom::check {cell magfile decl} {
    foreach k {turns width spacing din} {
        if {![dict exists $decl $k]} { puts "RESULT geometry $cell fail \"declared parameters lack $k\""; return 0 }
    }
    if {![file exists $magfile]} { puts "RESULT geometry $cell fail \"no cell $cell\""; return 0 }
    if {[catch {spiral::model $decl} model]} {
        puts "RESULT geometry $cell fail \"[string map {\" '} $model]\""
        return 0
    }
    if {[catch {measure $magfile [dict get $model metal]} m]} {
        puts "RESULT geometry $cell fail \"[string map {\" '} $m]\""
        return 0
    }
    set tol [expr {2 * [dict get $m unit]}]
    set rows [list \
        turns   [dict get $m turns] [dict get $model turns] 0.01 \
        width   [worst [dict get $m widths] [dict get $model width]] [dict get $model width] $tol \
        spacing [expr {[llength [dict get $m gaps]] ? [worst [dict get $m gaps] [dict get $model spacing]] : "none"}] [dict get $model spacing] $tol \
        din     [dict get $m din] [dict get $model din] $tol \
        dout    [dict get $m dout] [dict get $model dout] $tol \
        length  [dict get $m length] [dict get $model length] 0.05]
    set bad {}
    foreach {p drawn want tl} $rows {
        # below 1.25 turns no ray crosses two runs: the spacing is not in the
        # drawing (nor in dout), so there is nothing to compare
        if {$p eq "spacing" && $drawn eq "none" && [dict get $model turns] < 1.25} continue
        set dr $drawn
        if {[string is double -strict $drawn]} { set dr [format %.3f $drawn] }
        puts "RESULT geom $cell $p $dr [format %.3f $want] [format %.3f $tl]"
        if {![string is double -strict $drawn] || abs($drawn - $want) > $tl} {
            lappend bad "$p drawn $dr declared [format %.3f $want]"
        }
    }
    if {[llength $bad]} {
        puts "RESULT geometry $cell fail \"[join $bad {; }]\""
        return 0
    }
    puts "RESULT geometry $cell pass"
    return 1
}

if {[info exists ::argv0] && [file tail $::argv0] eq "geometry.tcl"} {
    if {[llength $::argv] != 2} { puts stderr "usage: tclsh geometry.tcl builddir spiral_table.tcl"; exit 2 }
    lassign $::argv dir tbl
    source $tbl
    set ok 1
    if {![info exists spiral_table] || ![dict size $spiral_table]} {
        puts "RESULT geometry fail \"empty spiral table\""; exit 1
    }
    dict for {name geom} $spiral_table {
        set cell [::obl::sch::spiral_cell $name]
        if {![::obl::geom::check $cell [file join $dir $cell.mag] $geom]} { set ok 0 }
    }
    puts "RESULT geometry [expr {$ok ? "pass" : "fail"}]"
    exit [expr {$ok ? 0 : 1}]
}
