# spiral.tcl -- lumped model of the labs' square planar spirals (SKY130 met5/met4)
#
# The kit has no field solver and no scalable inductor, so every spiral of the
# labs is modelled as  a --L--Rs-- b  with Csub/2 from each end to vss.
#
#   L     modified Wheeler (Mohan, Hershenson, Boyd, Lee, JSSC 1999), square:
#         L = K1*mu0*n^2*davg/(1+K2*rho), K1=2.34, K2=2.75,
#         davg=(dout+din)/2, rho=(dout-din)/(dout+din)
#   dout  din + 2*n*w + 2*(n-1)*s                               (um)
#   Rs    Rsheet * length / w     met5 0.029 ohm/sq, met4 0.047 ohm/sq
#   Csub  Carea*w*length + Cfringe*(exposed edge length)
#
# Area/fringe capacitance to substrate (field, no well/diffusion below), from the
# kit's Magic tech file $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, nominal
# extract style (section "variants (),(orig),(si)"), units aF/um^2 and aF/um:
#   defaultareacap   allm5 metal5 6.32    defaultperimeter allm5 metal5 38.85
#   defaultareacap   allm4 metal4 8.42    defaultperimeter allm4 metal4 36.68
# Fringe: the outer edge of the outer turn and the inner edge of the inner turn
# count fully; edges facing a neighbouring turn (spacing 2-3 um, metal 0.8-1.3 um
# thick) are mostly shielded and count half.  This is a judgement, not a solve.
#
# Path convention (shared with the layout generator, see spiral::segments):
# the spiral is drawn as a centre-line polyline of round(4*n) straight segments,
# starting at the outer terminal and winding inwards.  With d = dout - w (the
# centre-line side of the outer turn) and p = w + s (pitch), segment j has length
#     j = 0     : d
#     j >= 1    : d - floor((j-1)/2)*p
# i.e. d, d, d, d-p, d-p, d-2p, d-2p, ...  The path length is the sum of the
# segments (centre line; corner squares are counted once).  Leads/underpass are
# not part of the model.
#
# Usage as a program:  tclsh lib/spiral.tcl spirals.csv out.sp

package require Tcl 8.6
package provide dalab::spiral 1.0

namespace eval spiral {
    namespace export model subckt write_file segments
    variable mu0   [expr {4e-7*acos(-1)}]
    variable K1    2.34
    variable K2    2.75
    # ohm/sq, aF/um^2, aF/um
    variable rsheet  {met5 0.029 met4 0.047}
    variable carea   {met5 6.32  met4 8.42}
    variable cperim  {met5 38.85 met4 36.68}
}

proc spiral::Check {geom} {
    foreach k {turns width spacing din metal} {
        if {![dict exists $geom $k]} { error "spiral: geometry lacks '$k'" }
    }
    if {[dict get $geom metal] ni {met5 met4}} {
        error "spiral: metal must be met5 or met4, not '[dict get $geom metal]'"
    }
    foreach k {turns width spacing din} {
        set v [dict get $geom $k]
        if {![string is double -strict $v] || $v <= 0} {
            error "spiral: $k must be a positive number, not '$v'"
        }
    }
}

# Centre-line segment lengths (um), outer terminal first.
proc spiral::segments {geom} {
    Check $geom
    dict with geom {}
    set dout [expr {$din + 2.0*$turns*$width + 2.0*($turns-1)*$spacing}]
    set d [expr {$dout - $width}]
    set p [expr {$width + $spacing}]
    set nseg [expr {int(round(4.0*$turns))}]
    set segs {}
    for {set j 0} {$j < $nseg} {incr j} {
        if {$j == 0} { lappend segs $d } else {
            lappend segs [expr {$d - (($j-1)/2)*$p}]
        }
    }
    return $segs
}

proc spiral::model {geom} {
    variable mu0; variable K1; variable K2
    variable rsheet; variable carea; variable cperim
    Check $geom
    dict with geom {}
    set n $turns; set w $width; set s $spacing
    set dout [expr {$din + 2.0*$n*$w + 2.0*($n-1)*$s}]
    set davg [expr {($dout + $din)/2.0}]
    set rho  [expr {($dout - $din)/($dout + $din)}]
    set L    [expr {$K1*$mu0*$n*$n*$davg*1e-6/(1.0 + $K2*$rho)}]
    set len 0.0
    foreach seg [segments $geom] { set len [expr {$len + $seg}] }
    set Rs   [expr {[dict get $rsheet $metal]*$len/$w}]
    # exposed edges: outer perimeter of the outer turn + inner perimeter of the
    # inner turn (full); the rest of the 2*len edge length faces a neighbour (half)
    set eexp [expr {min(4.0*$dout + 4.0*$din, 2.0*$len)}]
    set efac [expr {2.0*$len - $eexp}]
    set Carea [expr {[dict get $carea $metal]*$w*$len*1e-18}]
    set Cfr   [expr {[dict get $cperim $metal]*($eexp + 0.5*$efac)*1e-18}]
    set Csub  [expr {$Carea + $Cfr}]
    return [dict create L $L Rs $Rs Csub $Csub dout $dout length $len \
                davg $davg rho $rho Carea $Carea Cfringe $Cfr \
                turns $n width $w spacing $s din $din metal $metal]
}

proc spiral::Fmt {x} { return [format %.6g $x] }

proc spiral::subckt {name geom} {
    set m [model $geom]
    set N [string toupper $name]
    set t {}
    append t "* spiral $name: [dict get $m metal], turns=[dict get $m turns]\
              width=[dict get $m width]um spacing=[dict get $m spacing]um\
              din=[dict get $m din]um dout=[Fmt [dict get $m dout]]um\
              length=[Fmt [dict get $m length]]um\n"
    append t "* model: L=[Fmt [dict get $m L]] Rs=[Fmt [dict get $m Rs]]\
              Csub=[Fmt [dict get $m Csub]] (lib/spiral.tcl, modified Wheeler)\n"
    append t ".subckt $N a b vss\n"
    append t "Lspiral a mid [Fmt [dict get $m L]]\n"
    append t "Rmetal mid b [Fmt [dict get $m Rs]]\n"
    append t "Csub_a a vss [Fmt [expr {[dict get $m Csub]/2.0}]]\n"
    append t "Csub_b b vss [Fmt [expr {[dict get $m Csub]/2.0}]]\n"
    append t ".ends $N\n"
    return $t
}

# Read the spiral CSV (header name,turns,width,spacing,din,metal).
proc spiral::read_csv {csvfile} {
    package require csv
    set f [open $csvfile r]
    set rows {}
    set hdr {}
    while {[gets $f line] >= 0} {
        if {[string trim $line] eq "" || [string match #* [string trim $line]]} continue
        set fields [lmap x [::csv::split $line] {string trim $x}]
        if {$hdr eq ""} { set hdr $fields; continue }
        set r {}
        foreach k $hdr v $fields { dict set r $k $v }
        lappend rows $r
    }
    close $f
    foreach k {name turns width spacing din metal} {
        if {$k ni $hdr} { error "spiral: $csvfile header lacks '$k'" }
    }
    return $rows
}

proc spiral::write_file {path csvfile} {
    set out "* spiral subcircuits generated by lib/spiral.tcl from [file tail $csvfile]\n"
    foreach r [read_csv $csvfile] {
        set name [dict get $r name]
        if {![string match spiral_* $name]} { set name spiral_$name }
        append out "\n" [subckt $name $r]
    }
    set f [open $path w]
    puts -nonewline $f $out
    close $f
    return $path
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 2} {
        spiral::write_file {*}[lreverse $argv]
    } elseif {[llength $argv] == 0} {
        set g {turns 2 width 6 spacing 2 din 40 metal met5}
        dict for {k v} [spiral::model $g] { puts [format "%-8s %s" $k $v] }
    } else {
        puts stderr "usage: tclsh spiral.tcl spirals.csv out.sp"
        exit 1
    }
}
