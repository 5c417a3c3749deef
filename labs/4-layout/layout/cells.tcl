# Lab 4 (layout) -- library of cell generators for Magic 8.3 (sky130A).
#
# Sourced inside Magic (batch: magic -dnull -noconsole -rcfile .../sky130A.magicrc).
# Every proc draws one cell named by its first argument, from parameters, using
# only Magic layout commands and the kit's device generators.  All coordinates
# are in microns, rounded to the 0.005 um manufacturing grid.
#
# Public procs (these are the ones the sandbox exposes to student scripts):
#   gain_cell_draw   name ?W nf L rg_w rg_l?   nfet_01v8 + strapped fingers + poly gate R + guard ring
#   termination_draw name ?W L n?              n x res_high_po in parallel
#   mim_draw         name ?w l nx ny?          nx x ny cap_mim_m3_1 in parallel
#   gate_bias_draw   name ?ntop nbot W L cw cl? res_high_po divider vdd->bias->vss + MiM decoupling
#   spiral_draw      name turns width spacing din ?metal?   square spiral + underpass + rm lead
#   spiral_points    turns width spacing din    centre-line corner points (pure Tcl, no drawing)
#   spiral_model     turns width spacing din    dict: segments, length, dout_x, dout_y, din_x, din_y
#   res_high_po_ohms W L                       kit formula (field notes), one segment

namespace eval ::obl {
    variable grid 0.005
}

# ---- small helpers ---------------------------------------------------------

proc ::obl::g {v} {
    # snap to the 0.005 um grid, return a plain number string
    variable grid
    set n [expr {round(double($v) / $grid)}]
    return [format %.3f [expr {$n * $grid}]]
}

proc ::obl::B {x1 y1 x2 y2} {
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
}

proc ::obl::P {layer x1 y1 x2 y2} {
    B [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

proc ::obl::checkname {name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "cell name '$name' must be a plain identifier"
    }
}

proc ::obl::newcell {name} {
    checkname $name
    load $name
    units microns
    box values 0 0 0 0
}

# Port: paint a little of $layer (so the label sits on the cell's own paint),
# label it and make it port number $idx.
proc ::obl::pin {name layer idx x1 y1 x2 y2} {
    P $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
}

# Place a kit device generator instance with its own origin at (cx, cy).
# Returns {instance fixed_bbox_in_cell_coordinates}.
proc ::obl::dev {type params cx cy} {
    box values 0 0 0 0
    set inst [magic::gencell_create $type sky130 $params]
    units microns
    set fb [cellname property [instance list celldef $inst] FIXED_BBOX]
    moveinst $inst $fb $cx $cy
    return [list $inst $fb]
}

proc ::obl::moveinst {inst fb cx cy} {
    select clear
    select cell $inst
    box values {*}[lmap v [instance list abutment $inst] {format %sum $v}]
    move to [g [expr {$cx + [lindex $fb 0]}]]um [g [expr {$cy + [lindex $fb 1]}]]um
    select clear
}

# Staircase of vias from metal $from up to metal $to starting at (x, y), going
# +x in 1.5 um steps (vias of one plane cannot be stacked by painting).  Each
# via is 0.8 um square; each intermediate metal covers its two vias with 0.2 um.
# The start metal must already cover the first via.  Returns the x of the last via.
proc ::obl::stack {x y from to} {
    set vias {1 via1 2 via2 3 via3 4 via4}
    set k 0
    for {set m $from} {$m < $to} {incr m} {
        set xv [expr {$x + $k * 1.5}]
        P [dict get $vias $m] [expr {$xv - 0.4}] [expr {$y - 0.4}] [expr {$xv + 0.4}] [expr {$y + 0.4}]
        set mx [expr {$m + 1}]
        set x2 [expr {($mx < $to) ? $xv + 1.5 : $xv}]
        P m$mx [expr {$xv - 0.6}] [expr {$y - 0.6}] [expr {$x2 + 0.6}] [expr {$y + 0.6}]
        incr k
    }
    return [expr {$x + ($k - 1) * 1.5}]
}

proc ::obl::finish {} {
    select clear
    select top cell
    expand
    select clear
    box values 0 0 0 0
}

# ---- formulas -------------------------------------------------------------

# res_high_po, one segment (field notes): heads + body, ohm
proc res_high_po_ohms {W L} {
    expr {345.8 / ($W + 0.156) + 325.0 * ($L + 0.247) / $W}
}

proc ::obl::hipo_variant {W} {
    set m {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
    foreach {w v} $m { if {abs($W - $w) < 1e-6} { return sky130_fd_pr__res_high_po_$v } }
    error "res_high_po width $W is not one of the kit widths [dict keys $m]"
}

# ---- 1. gain cell ------------------------------------------------------------
# nfet_01v8, total width W (um), nf fingers (even), length L; gates strapped on
# met1 top and bottom, joined by a met1 strip on the left; drains (odd diffusion
# stripes) on a met2 bar in the upper half, sources (even stripes) and the guard
# ring on a met2 bar in the lower half; series gate resistor res_generic_po
# (rg_w x rg_l, 48.2 ohm/sq -> 9.94 ohm at 8 x 1.65) on the left.
# Ports: drain (met2), gate (met1, before the gate resistor), vss (met2).
proc gain_cell_draw {name {W 80} {nf 16} {L 0.15} {rg_w 8} {rg_l 1.65}} {
    namespace eval ::obl {}
    if {$nf % 2} { error "gain_cell_draw: nf must be even" }
    set wf [::obl::g [expr {double($W) / $nf}]]
    if {$wf < 1.4} { error "gain_cell_draw: W/nf = $wf um is below 1.4 um (via room)" }
    ::obl::newcell $name
    ::obl::dev sky130_fd_pr__nfet_01v8 [list w $wf l $L nf $nf m 1 guard 1 viagb 100] 0 0

    set p  [expr {$L + 0.33}]          ;# finger pitch of the generator
    set hx [expr {$nf / 2.0 * $p}]     ;# outermost diffusion stripe x
    set h  [expr {$wf / 2.0}]
    set gx [expr {$hx + 0.655}]        ;# guard ring outer x
    set xs1 [expr {-($gx + 0.9)}]      ;# gate strip (met1) x range
    set xs2 [expr {-($gx + 0.5)}]

    # gate resistor, left of the gate strip
    lassign [::obl::dev sky130_fd_pr__res_generic_po [list w $rg_w l $rg_l] 0 0] rinst rfb
    set xr [expr {$xs1 - 1.5 - [lindex $rfb 2]}]
    ::obl::moveinst $rinst $rfb $xr 0
    set rl2 [expr {$rg_l / 2.0}]

    # gate straps: top and bottom bars over the poly contacts, left strip
    set ytop [expr {max($h + 0.39, $rl2 + 1.0)}]
    ::obl::P m1 $xs1 [expr {$h + 0.16}] [expr {$hx - 0.095}] [expr {$h + 0.39}]
    ::obl::P m1 $xs1 [expr {-($h + 0.39)}] [expr {$hx - 0.095}] [expr {-($h + 0.16)}]
    ::obl::P m1 $xs1 [expr {-($h + 0.39)}] $xs2 $ytop
    # resistor top head -> gate strip
    ::obl::P m1 $xr [expr {$rl2 + 0.3}] $xs2 [expr {$rl2 + 1.0}]
    # resistor bottom head -> gate port
    set xg0 [expr {$xr + [lindex $rfb 0] - 2.0}]
    ::obl::P m1 $xg0 [expr {-($rl2 + 1.0)}] $xr [expr {-($rl2 + 0.3)}]

    # drains (odd stripes) and sources (even stripes)
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {($k - $nf / 2.0) * $p}]
        # met1 overhang of the via along the stripe (via.5a), then the via
        if {$k % 2} {
            ::obl::P m1 [expr {$xk - 0.13}] 0.21 [expr {$xk + 0.13}] [expr {$h - 0.06}]
            ::obl::P via1 [expr {$xk - 0.13}] 0.3 [expr {$xk + 0.13}] [expr {$h - 0.15}]
        } else {
            ::obl::P m1 [expr {$xk - 0.13}] [expr {-($h - 0.06)}] [expr {$xk + 0.13}] -0.21
            ::obl::P via1 [expr {$xk - 0.13}] [expr {-($h - 0.15)}] [expr {$xk + 0.13}] -0.3
        }
    }
    set xd2 [expr {$gx + 3.0}]
    ::obl::P m2 [expr {-$hx - 0.23}] 0.3 $xd2 [expr {$h - 0.15}]
    # guard ring (met1 on its bottom side) to the source bar
    ::obl::P m1 [expr {-$hx - 0.4}] [expr {-($h + 0.915)}] [expr {$hx + 0.4}] [expr {-($h + 0.655)}]
    ::obl::P via1 [expr {-$hx}] [expr {-($h + 0.915)}] $hx [expr {-($h + 0.655)}]
    ::obl::P m2 [expr {-$hx - 0.23}] [expr {-($h + 0.915)}] [expr {$hx + 0.23}] -0.3

    ::obl::pin drain m2 1 [expr {$xd2 - 1.0}] 0.3 $xd2 [expr {$h - 0.15}]
    ::obl::pin gate  m1 2 $xg0 [expr {-($rl2 + 1.0)}] [expr {$xg0 + 1.0}] [expr {-($rl2 + 0.3)}]
    ::obl::pin vss   m2 3 [expr {-$hx}] [expr {-($h + 0.915)}] [expr {-$hx + 1.0}] [expr {-($h + 0.655)}]
    ::obl::finish
    return $name
}

# ---- 2. termination --------------------------------------------------------
# n segments of res_high_po (kit width W, body length L) in parallel.
# R = (345.8/(W+0.156) + 325 (L+0.247)/W) / n ; 5.73 x 2.24 x 4 -> 49.95 ohm.
# Ports: a (top heads, met1), b (bottom heads, met1).
proc termination_draw {name {W 5.73} {L 2.24} {n 4}} {
    set type [::obl::hipo_variant $W]
    ::obl::newcell $name
    ::obl::dev $type [list w $W l $L nx $n] 0 0
    set pitch [expr {$W + 0.48}]
    set xa [expr {-($n - 1) / 2.0 * $pitch - ($W / 2.0 - 0.2)}]
    set xb [expr {-$xa}]
    set y1 [expr {$L / 2.0 + 0.3}]
    set y2 [expr {$L / 2.0 + 1.7}]
    ::obl::P m1 $xa $y1 $xb $y2
    ::obl::P m1 $xa [expr {-$y2}] $xb [expr {-$y1}]
    ::obl::pin a m1 1 $xa $y1 [expr {$xa + 1.0}] $y2
    ::obl::pin b m1 2 $xa [expr {-$y2}] [expr {$xa + 1.0}] [expr {-$y1}]
    ::obl::finish
    return $name
}

# ---- 3. MiM capacitor array (dc_block, decap) ------------------------------
# nx x ny cap_mim_m3_1 of w x l (2..30 um).  Bottom plates share one met3
# plate under the array; top plates (met4) are joined by met4 bridges between
# rows and a met4 bar above the array.  C = 2 fF/um2 (w+0.15)(l+0.15) each.
# Ports: top (met4), bottom (met3).
proc mim_draw {name {w 30} {l 30} {nx 1} {ny 1}} {
    if {$w < 2 || $w > 30 || $l < 2 || $l > 30} { error "mim_draw: w, l must be 2..30 um" }
    ::obl::newcell $name
    set px [expr {$w + 1.86 + 2.0}]
    set py [expr {$l + 0.4 + 2.0}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            ::obl::dev sky130_fd_pr__cap_mim_m3_1 [list w $w l $l] [expr {$i * $px}] [expr {$j * $py}]
        }
    }
    # shared bottom plate
    set bx1 [expr {-($w / 2.0 + 0.93)}]
    set bx2 [expr {($nx - 1) * $px + $w / 2.0 + 0.93}]
    set by1 [expr {-($l / 2.0 + 0.2)}]
    set by2 [expr {($ny - 1) * $py + $l / 2.0 + 0.2}]
    ::obl::P m3 $bx1 $by1 $bx2 $by2
    # top plates: bridges between rows, stubs to a bar above the array
    set tb [expr {$l / 2.0 - 0.195}]
    set ybar [expr {($ny - 1) * $py + $l / 2.0 + 1.5}]
    for {set i 0} {$i < $nx} {incr i} {
        set cx [expr {$i * $px}]
        ::obl::P m4 [expr {$cx - $w / 4.0}] $tb [expr {$cx + $w / 4.0}] [expr {($ny - 1) * $py + $l / 2.0 + 1.6}]
        for {set j 0} {$j < $ny - 1} {incr j} {
            ::obl::P m4 [expr {$cx - $w / 4.0}] [expr {$j * $py + $tb - 0.5}] \
                [expr {$cx + $w / 4.0}] [expr {($j + 1) * $py - $tb + 0.5}]
        }
    }
    ::obl::P m4 [expr {-$w / 4.0}] $ybar [expr {($nx - 1) * $px + $w / 4.0}] [expr {$ybar + 3.0}]
    ::obl::pin top    m4 1 [expr {-$w / 4.0}] $ybar [expr {-$w / 4.0 + 2.0}] [expr {$ybar + 3.0}]
    ::obl::pin bottom m3 2 $bx1 $by1 [expr {$bx1 + 2.0}] [expr {$by1 + 2.0}]
    ::obl::finish
    return $name
}

# ---- 4. gate bias ----------------------------------------------------------
# Divider vdd -> bias -> vss from ntop + nbot equal res_high_po segments (W x L)
# snaked in series, bias = vdd * nbot / (ntop + nbot); bias decoupled to vss by
# one cap_mim_m3_1 (cw x cl).  5/4 segments of 1.41 x 10: 9 x 2.58 kohm,
# bias = 0.8 V at vdd = 1.8 V, 78 uA; C = 1.82 pF.
# Ports: vdd, bias, vss (met1).
proc gate_bias_draw {name {ntop 5} {nbot 4} {W 1.41} {L 10} {cw 30} {cl 30}} {
    set type [::obl::hipo_variant $W]
    set n [expr {$ntop + $nbot}]
    if {$ntop < 1 || $nbot < 1} { error "gate_bias_draw: ntop, nbot >= 1" }
    ::obl::newcell $name
    lassign [::obl::dev $type [list w $W l $L nx $n] 0 0] rinst rfb
    set pitch [expr {$W + 0.48}]
    set hw [expr {$W / 2.0 - 0.2}]
    set y1 [expr {$L / 2.0 + 0.3}]
    set y2 [expr {$L / 2.0 + 1.7}]
    proc ::obl::xc {i} "expr {(\$i - ($n - 1) / 2.0) * $pitch}"
    for {set i 0} {$i < $n - 1} {incr i} {
        set xa [expr {[::obl::xc $i] - $hw}]
        set xb [expr {[::obl::xc [expr {$i + 1}]] + $hw}]
        if {$i % 2 == 0} {
            ::obl::P m1 $xa [expr {-$y2}] $xb [expr {-$y1}]
        } else {
            ::obl::P m1 $xa $y1 $xb $y2
        }
    }
    # free ends and the bias junction
    set x0 [::obl::xc 0]
    ::obl::pin vdd m1 1 [expr {$x0 - $hw}] $y1 [expr {$x0 + $hw}] $y2
    set jb [expr {$ntop - 1}]
    set sb [expr {($jb % 2 == 0) ? -1 : 1}]
    set xj [expr {([::obl::xc $jb] + [::obl::xc [expr {$jb + 1}]]) / 2.0}]
    set yj1 [expr {$sb < 0 ? -$y2 : $y1}]
    set yj2 [expr {$sb < 0 ? -$y1 : $y2}]
    ::obl::pin bias m1 2 [expr {$xj - 0.5}] $yj1 [expr {$xj + 0.5}] $yj2
    set last [expr {$n - 1}]
    set sl [expr {(($n - 2) % 2 == 0) ? 1 : -1}]   ;# free end of the last segment
    set xl [::obl::xc $last]
    set yl1 [expr {$sl < 0 ? -$y2 : $y1}]
    set yl2 [expr {$sl < 0 ? -$y1 : $y2}]
    ::obl::pin vss m1 3 [expr {$xl - $hw}] $yl1 [expr {$xl + $hw}] $yl2

    # decoupling MiM to the right
    set xcap [expr {[lindex $rfb 2] + 3.0 + $cw / 2.0 + 0.93}]
    ::obl::dev sky130_fd_pr__cap_mim_m3_1 [list w $cw l $cl] $xcap 0
    set ym1 [expr {($yj1 + $yj2) / 2.0 - 0.5}]
    set ym2 [expr {$ym1 + 1.0}]
    # bias: via stack met1 -> met4 on the junction bar, met4 to the top plate
    set xe [::obl::stack $xj [expr {$ym1 + 0.5}] 1 4]
    ::obl::P m4 [expr {$xe - 0.6}] $ym1 [expr {$xcap}] $ym2
    # vss: via stack met1 -> met3 on the free end, met3 to the bottom plate
    set yv1 [expr {($yl1 + $yl2) / 2.0 - 0.5}]
    set yv2 [expr {$yv1 + 1.0}]
    set xe [::obl::stack $xl [expr {$yv1 + 0.5}] 1 3]
    ::obl::P m3 [expr {$xe - 0.6}] $yv1 [expr {$xcap - $cw / 2.0}] $yv2
    ::obl::finish
    return $name
}

# ---- 5. square spiral ------------------------------------------------------
# Centre line: starts at the inner end (-r0,-r0), r0 = din/2 + width/2, and
# runs east, north, west, south, ... ; segment k is 2 r0 + floor(k/2) p long,
# p = width + spacing; 4*turns segments (turns in quarter steps).  So the two
# innermost east/west-running sides are din apart (inner edges); the innermost
# north/south-running sides are din + p apart.
proc spiral_points {turns width spacing din} {
    set nseg [expr {round(4.0 * $turns)}]
    if {abs($nseg - 4.0 * $turns) > 1e-9 || $nseg < 2} { error "turns must be a multiple of 0.25, >= 0.5" }
    set r0 [expr {$din / 2.0 + $width / 2.0}]
    set p  [expr {$width + $spacing}]
    set x [expr {-$r0}]; set y [expr {-$r0}]
    set pts [list [list $x $y]]
    set dirs {{1 0} {0 1} {-1 0} {0 -1}}
    for {set k 0} {$k < $nseg} {incr k} {
        set len [expr {2.0 * $r0 + ($k / 2) * $p}]
        lassign [lindex $dirs [expr {$k % 4}]] dx dy
        set x [expr {$x + $dx * $len}]
        set y [expr {$y + $dy * $len}]
        lappend pts [list $x $y]
    }
    return $pts
}

# Figures of the spiral as declared (computed from the construction above).
proc spiral_model {turns width spacing din} {
    set pts [spiral_points $turns $width $spacing $din]
    set len 0.0
    set hw [expr {$width / 2.0}]
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach a [lrange $pts 0 end-1] b [lrange $pts 1 end] {
        lassign $a ax ay; lassign $b bx by
        set len [expr {$len + abs($bx - $ax) + abs($by - $ay)}]
        set x1 [expr {min($x1, $ax - $hw, $bx - $hw)}]
        set x2 [expr {max($x2, $ax + $hw, $bx + $hw)}]
        set y1 [expr {min($y1, $ay - $hw, $by - $hw)}]
        set y2 [expr {max($y2, $ay + $hw, $by + $hw)}]
    }
    return [dict create turns $turns width $width spacing $spacing din $din \
        segments [expr {[llength $pts] - 1}] length $len \
        dout [expr {max($x2 - $x1, $y2 - $y1)}] dout_x [expr {$x2 - $x1}] dout_y [expr {$y2 - $y1}]]
}

# Draw the spiral as cell $name.  metal: met5 (underpass met4, via4, lead rm5)
# or met4 (underpass met3, via3, lead rm4).  The outer end continues 1 um as
# metal-resistor (extracts as sky130_fd_pr__res_generic_m5, W = width, L = 1)
# into pad "a"; the inner end drops through vias to an underpass that runs
# south under the turns to pad "b".
proc spiral_draw {name turns width spacing din {metal met5}} {
    switch -- $metal {
        met5 - m5 { set M m5; set U m4; set V via4; set R rm5 }
        met4 - m4 { set M m4; set U m3; set V via3; set R rm4 }
        default { error "spiral_draw: metal must be met5 or met4" }
    }
    if {$width < 1.6 || $spacing < 1.6} { error "spiral_draw: width and spacing must be >= 1.6 um (met5.1/met5.2)" }
    set pts [spiral_points $turns $width $spacing $din]
    ::obl::newcell $name
    set hw [expr {$width / 2.0}]
    set ymin 1e9
    foreach a [lrange $pts 0 end-1] b [lrange $pts 1 end] {
        lassign $a ax ay; lassign $b bx by
        ::obl::P $M [expr {min($ax,$bx) - $hw}] [expr {min($ay,$by) - $hw}] \
                    [expr {max($ax,$bx) + $hw}] [expr {max($ay,$by) + $hw}]
        set ymin [expr {min($ymin, $ay - $hw, $by - $hw)}]
    }
    # outer lead: 1 um of metal resistor, then pad a (width x width)
    lassign [lindex $pts end-1] px py
    lassign [lindex $pts end] ex ey
    set dx [expr {$ex > $px ? 1 : ($ex < $px ? -1 : 0)}]
    set dy [expr {$ey > $py ? 1 : ($ey < $py ? -1 : 0)}]
    set sx [expr {$ex + $dx * $hw}]; set sy [expr {$ey + $dy * $hw}]
    set tx [expr {$sx + $dx * 1.0}]; set ty [expr {$sy + $dy * 1.0}]
    if {$dx == 0} {
        ::obl::P $R [expr {$ex - $hw}] $sy [expr {$ex + $hw}] $ty
        ::obl::P $M [expr {$ex - $hw}] $ty [expr {$ex + $hw}] [expr {$ty + $dy * $width}]
        ::obl::pin a $M 1 [expr {$ex - $hw}] [expr {min($ty, $ty + $dy * $width)}] [expr {$ex + $hw}] [expr {max($ty, $ty + $dy * $width)}]
    } else {
        ::obl::P $R $sx [expr {$ey - $hw}] $tx [expr {$ey + $hw}]
        ::obl::P $M $tx [expr {$ey - $hw}] [expr {$tx + $dx * $width}] [expr {$ey + $hw}]
        ::obl::pin a $M 1 [expr {min($tx, $tx + $dx * $width)}] [expr {$ey - $hw}] [expr {max($tx, $tx + $dx * $width)}] [expr {$ey + $hw}]
    }
    # inner end: via down, underpass south, via up into pad b
    lassign [lindex $pts 0] ix iy
    set vi [expr {$hw - 0.3}]
    ::obl::P $V [expr {$ix - $vi}] [expr {$iy - $vi}] [expr {$ix + $vi}] [expr {$iy + $vi}]
    set yb [expr {$ymin - 3.0 - $hw}]
    ::obl::P $U [expr {$ix - $hw}] [expr {$yb - $hw}] [expr {$ix + $hw}] [expr {$iy + $hw}]
    ::obl::P $M [expr {$ix - $hw}] [expr {$yb - $hw}] [expr {$ix + $hw}] [expr {$yb + $hw}]
    ::obl::pin b $M 2 [expr {$ix - $hw}] [expr {$yb - $hw}] [expr {$ix - $hw + 0.2}] [expr {$yb + $hw}]
    ::obl::P $V [expr {$ix - $vi}] [expr {$yb - $vi}] [expr {$ix + $vi}] [expr {$yb + $vi}]
    ::obl::finish
    return $name
}
