# Lab 4 (layout, part 2) -- the whole amplifier da_amp assembled from the cells.
#
# Sourced by cells.tcl.  da_amp_draw places the cells drawn by the part-1 procs
# (gain_cell, termination, dc_block, decap, gate_bias, spiral_<lg|ld|lend>) and
# routes the nets of labs/3-amplifier/ref/da_amp.sp:
#
#   gate row (y = 0):    dc_block(in) - spiral_lend - g1 - spiral_lg - g2 - spiral_lg - g3
#                        - spiral_lg - g4 - termination - vbias - gate_bias
#   drain row (y = yd):  vdd - termination - d1 - spiral_ld - d2 - spiral_ld - d3 - spiral_ld
#                        - d4 - spiral_lend - d5 - dc_block(out)
#   between the rows:    the four gain cells, gate k on gk (m5 down to the cell's m1 gate
#                        bar), drain k on dk (m2 drain bar up to m5)
#   rails:               vss on met3 (gain-cell sources, decap and gate_bias MiM bottom
#                        plates), vdd on met4 (decap top plate, drain termination, gate_bias)
#
# The lines are met5, 6 um wide: a junction between two spirals is a strap from the
# first spiral's inner pad (b) to the next one's outer pad (a).  Routing metal is not
# in the spirals' lumped model; extraction adds its resistance and capacitance.
# Coordinates in microns; every pin position is read from the drawn cell (findlabel),
# so the procs follow the cells' parameters.

namespace eval ::obl::blk {
    variable pins {}     ;# cell -> pin -> {x1 y1 x2 y2} in the cell's coordinates
    variable bbox {}     ;# cell -> {x1 y1 x2 y2}
    variable w5 6.0      ;# line (met5) width
}

# read the pins and bounding box of a drawn cell
proc ::obl::blk::learn {cell portnames} {
    variable pins
    variable bbox
    load $cell
    select top cell
    dict set bbox $cell [box values]
    foreach p $portnames {
        if {[catch {findlabel $p}]} { error "da_amp_draw: cell $cell has no pin $p" }
        dict set pins $cell $p [box values]
    }
    select clear
}

# pin box of a placed instance: cell pin box shifted by the placement (ox, oy).
# A spiral's pad b is labelled on its west sliver only: its box is the whole pad,
# which ends at the cell's east edge.
proc ::obl::blk::pin {cell p ox oy} {
    variable pins
    variable bbox
    lassign [dict get $pins $cell $p] x1 y1 x2 y2
    if {[string match spiral_* $cell] && $p eq "b"} {
        set x2 [lindex [dict get $bbox $cell] 2]
        set x1 [expr {$x2 - ($y2 - $y1)}]
    }
    list [expr {$x1 + $ox}] [expr {$y1 + $oy}] [expr {$x2 + $ox}] [expr {$y2 + $oy}]
}
proc ::obl::blk::cx {b} { expr {([lindex $b 0] + [lindex $b 2]) / 2.0} }
proc ::obl::blk::cy {b} { expr {([lindex $b 1] + [lindex $b 3]) / 2.0} }

# place cell with its origin at (ox, oy)
proc ::obl::blk::place {cell ox oy} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [::obl::g $ox]um [::obl::g $oy]um
}

# a vertical via stack at (x, y) from metal lo up to metal hi, each via one step
# further along +x (Magic cannot stack vias by painting); returns the x of the
# top via.  A 2 um pad of the top metal covers the top via.  via4 is drawn 1.2 um
# square (the full deck asks 1.18: via4.1 + 2 x via4.4), the others by ::obl::stack.
proc ::obl::blk::stack {x y lo hi} {
    if {$hi <= 4} {
        set xe [::obl::stack $x $y $lo $hi]
    } else {
        if {$lo < 4} {
            set x4 [expr {[::obl::stack $x $y $lo 4] + 1.8}]
            ::obl::P m4 [expr {$x4 - 2.4}] [expr {$y - 0.8}] [expr {$x4 + 0.8}] [expr {$y + 0.8}]
        } else {
            set x4 $x
            ::obl::P m4 [expr {$x4 - 0.8}] [expr {$y - 0.8}] [expr {$x4 + 0.8}] [expr {$y + 0.8}]
        }
        ::obl::P via4 [expr {$x4 - 0.6}] [expr {$y - 0.6}] [expr {$x4 + 0.6}] [expr {$y + 0.6}]
        set xe $x4
    }
    ::obl::P m$hi [expr {$xe - 1.0}] [expr {$y - 1.0}] [expr {$xe + 1.0}] [expr {$y + 1.0}]
    return $xe
}

# One line row at height y: the spirals `row` west to east, the first with its
# origin at x0.  Each next spiral's pad a starts one strap width past the previous
# pad b; the junction strap runs along the east side of that pad b, from it down to
# the next pad a.  Returns, per spiral, its origin x and its pad a and pad b boxes.
proc ::obl::blk::line_row {row x0 y} {
    variable pins
    variable w5
    set x $x0
    set prev ""
    set out {}
    foreach c $row {
        if {$prev ne ""} {
            lassign [pin $prev b $px $y] bx1 by1 bx2 by2
            set x [expr {$bx2 + $w5 - [lindex [dict get $pins $c a] 0]}]
            lassign [pin $c a $x $y] ax1 ay1 ax2 ay2
            ::obl::P m5 $bx2 $ay1 [expr {$bx2 + $w5}] $by2
            ::obl::P m5 $bx2 $ay1 $ax2 $ay2
        }
        place $c $x $y
        lappend out [list $x [pin $c a $x $y] [pin $c b $x $y]]
        set px $x; set prev $c
    }
    return $out
}

# pin label + port on a rectangle the block already has
proc ::obl::blk::port {name layer idx b} {
    lassign $b x1 y1 x2 y2
    ::obl::pin $name $layer $idx $x1 $y1 $x2 $y2
}

# da_amp_draw name ?gap ycell yd? -- assemble the drawn cells into the amplifier.
#   gap    clearance between neighbouring spirals' pads and outlines (um)
#   ycell  y of the gain cells' origin, yd the drain row's centre line
proc da_amp_draw {name {gap 6.0} {ycell 110.0} {yd 230.0}} {
    namespace upvar ::obl::blk w5 w5
    set B ::obl::blk
    foreach {c ps} {
        gain_cell {drain gate vss}  termination {a b}  dc_block {top bottom}  decap {top bottom}
        gate_bias {vdd bias vss}    spiral_lg {a b}    spiral_ld {a b}        spiral_lend {a b}
    } { ${B}::learn $c $ps }
    namespace upvar ::obl::blk pins pins bbox bbox
    ::obl::newcell $name
    set hw [expr {$w5 / 2.0}]

    # ---- gate row: spirals west to east, junction straps, taps g1..g4 -------
    set row_g {spiral_lend spiral_lg spiral_lg spiral_lg}
    set placed_g [${B}::line_row $row_g 0.0 0]
    # tap k is the strap east of spiral k's pad b; after the last spiral a stub
    set taps_g {}
    foreach p $placed_g {
        lassign [lindex $p 2] bx1 by1 bx2 by2
        lappend taps_g [list $bx2 [expr {$bx2 + $w5}] $by2]
    }
    ::obl::P m5 $bx2 $by1 [expr {$bx2 + $w5}] $by2
    set g4_x [expr {$bx2 + $hw}]
    set g4_y [expr {($by1 + $by2) / 2.0}]

    # ---- input DC block west of the first spiral: bottom plate (g0) -> pad a ----
    set first [lindex $row_g 0]
    lassign [${B}::pin $first a 0 0] ax1 ay1 ax2 ay2
    lassign [dict get $bbox dc_block] dx1 dy1 dx2 dy2
    set dcx [expr {$ax1 - 14.0 - $dx2}]
    set dcy [expr {($ay1 + $ay2) / 2.0 - ($dy1 + $dy2) / 2.0}]
    ${B}::place dc_block $dcx $dcy
    set plate_e [expr {$dcx + $dx2}]
    set yg0 [expr {($ay1 + $ay2) / 2.0}]
    ::obl::P m3 [expr {$plate_e - 1.0}] [expr {$yg0 - 1.5}] [expr {$plate_e + 4.0}] [expr {$yg0 + 1.5}]
    set xe [${B}::stack [expr {$plate_e + 2.0}] $yg0 3 5]
    ::obl::P m5 [expr {$xe - 1.0}] $ay1 $ax2 $ay2
    set in_bar [${B}::pin dc_block top $dcx $dcy]

    # ---- gain cells: gate stack on the gate bar, drain stack beside the drain bar --
    lassign [dict get $pins gain_cell gate] gx1 gy1 gx2 gy2
    lassign [dict get $pins gain_cell drain] ex1 ey1 ex2 ey2
    set gsy [expr {($gy1 + $gy2) / 2.0}]
    set dsy [expr {($ey1 + $ey2) / 2.0}]
    set cells {}
    set k 0
    foreach t $taps_g {
        lassign $t sx1 sx2 sy
        # the cell's gate stack lands on its gate bar 0.5 um in from the pin's west edge
        set gvx [expr {$gx1 + 0.5}]                ;# first via (m1->m2), cell coordinates
        set gtop [expr {$gvx + 3.0 + 1.8}]         ;# via4 of that stack (see stack)
        set ox [expr {($sx1 + $sx2) / 2.0 - $gtop}]
        set oy $ycell
        ${B}::place gain_cell $ox $oy
        # gate: stack m1 -> m5 on the gate bar, m5 down to the tap
        set xe [${B}::stack [expr {$ox + $gvx}] [expr {$oy + $gsy}] 1 5]
        ::obl::P m5 $sx1 $sy $sx2 [expr {$oy + $gsy + 1.0}]
        # drain: m2 pad east of the drain bar, stack m2 -> m5
        ::obl::P m2 [expr {$ox + $ex2 - 0.5}] [expr {$oy + $dsy - 1.2}] [expr {$ox + $ex2 + 2.2}] [expr {$oy + $dsy + 1.2}]
        set dxe [${B}::stack [expr {$ox + $ex2 + 1.3}] [expr {$oy + $dsy}] 2 5]
        # source (vss): a small via2 on the source bar, between its via1 rows
        ::obl::P via2 [expr {$ox - 0.14}] [expr {$oy - 1.64}] [expr {$ox + 0.14}] [expr {$oy - 1.36}]
        ::obl::P m3 [expr {$ox - 0.5}] [expr {$oy - 2.0}] [expr {$ox + 0.5}] [expr {$oy - 1.0}]
        lappend cells [list $ox $oy $dxe [expr {$oy + $dsy}]]
        incr k
    }

    # ---- drain row: termination, d1 .. d4, lend, output DC block -------------
    # spiral_ld k's pad a sits over gain cell k's drain stack
    set row_d {spiral_ld spiral_ld spiral_ld spiral_lend}
    lassign [lindex $cells 0] - - d1x d1y
    lassign [dict get $pins spiral_ld a] ax1 ay1 ax2 ay2
    set placed_d [${B}::line_row $row_d [expr {$d1x - ($ax1 + $ax2) / 2.0}] $yd]
    # tap k is spiral k's pad a
    set taps_d {}
    foreach p $placed_d {
        lassign [lindex $p 1] ax1 ay1 ax2 ay2
        lappend taps_d [list $ax1 $ax2 $ay1]
    }
    set px [lindex $placed_d end 0]
    # drain k -> tap dk: up from the drain stack, along 10 um under the row, up into
    # the tap's pad a (the jog stays clear of the spiral's outer turn)
    foreach cl $cells t $taps_d {
        lassign $cl ox oy dxe dy
        lassign $t tx1 tx2 ty
        set tx [expr {($tx1 + $tx2) / 2.0}]
        set yj [expr {$ty - 10.0}]
        ::obl::P m5 [expr {$dxe - $hw}] [expr {$dy - 1.0}] [expr {$dxe + $hw}] [expr {$yj + $hw}]
        ::obl::P m5 [expr {min($dxe, $tx) - $hw}] [expr {$yj - $hw}] [expr {max($dxe, $tx) + $hw}] [expr {$yj + $hw}]
        ::obl::P m5 [expr {$tx - $hw}] [expr {$yj - $hw}] [expr {$tx + $hw}] $ty
    }
    # d5: lend pad b -> output DC block top plate
    lassign [${B}::pin spiral_lend b $px $yd] bx1 by1 bx2 by2
    lassign [dict get $bbox dc_block] dx1 dy1 dx2 dy2
    lassign [dict get $pins dc_block top] tx1 ty1 tx2 ty2
    set ocx [expr {$bx2 + 20.0 - $tx1}]
    set ocy [expr {($by1 + $by2) / 2.0 - ($ty1 + $ty2) / 2.0}]
    ${B}::place dc_block $ocx $ocy
    set y5 [expr {($by1 + $by2) / 2.0}]
    ::obl::P m4 [expr {$bx2 + 3.0}] [expr {$y5 - 1.0}] [expr {$ocx + $tx1 + 1.0}] [expr {$y5 + 1.0}]
    set xe [${B}::stack [expr {$bx2 + 4.0}] $y5 4 5]
    ::obl::P m5 [expr {$bx1}] $by1 [expr {$xe + 1.0}] $by2
    set out_plate [${B}::pin dc_block bottom $ocx $ocy]

    # ---- drain termination west of d1: b -> d1, a -> vdd ------------------
    lassign [lindex $taps_d 0] tx1 tx2 ty
    lassign [dict get $bbox termination] rx1 ry1 rx2 ry2
    set tdx [expr {$tx1 - 12.0 - $rx2}]
    set tdy [expr {$ty - 20.0}]
    ${B}::place termination $tdx $tdy
    lassign [${B}::pin termination b $tdx $tdy] bx1 by1 bx2 by2
    lassign [${B}::pin termination a $tdx $tdy] ax1 ay1 ax2 ay2
    set xe [${B}::stack [expr {$tdx + 2.0}] [expr {($by1 + $by2) / 2.0}] 1 5]
    set yb [expr {($by1 + $by2) / 2.0}]
    ::obl::P m5 [expr {$xe - 1.0}] [expr {$yb - $hw}] $tx2 [expr {$yb + $hw}]
    ::obl::P m5 $tx1 [expr {$yb - $hw}] $tx2 $ty
    set xv [${B}::stack [expr {$ax1 + 0.5}] [expr {($ay1 + $ay2) / 2.0}] 1 4]
    set vdd_td [list [expr {$ax1 - 8.0}] [expr {($ay1 + $ay2) / 2.0}]]
    ::obl::P m4 [lindex $vdd_td 0] [expr {$ay1 - 0.3}] [expr {$xv + 0.6}] [expr {$ay2 + 0.3}]

    # ---- gate termination east of g4, gate bias east of that -------------
    set tgx [expr {$g4_x + 30.0}]
    set tgy 0.0
    ${B}::place termination $tgx $tgy
    lassign [${B}::pin termination a $tgx $tgy] ax1 ay1 ax2 ay2
    set xe [${B}::stack [expr {$ax1 + 0.5}] [expr {($ay1 + $ay2) / 2.0}] 1 5]
    ::obl::P m5 [expr {$xe - $hw}] [expr {($ay1 + $ay2) / 2.0 - 1.0}] [expr {$xe + $hw}] [expr {$g4_y + $hw}]
    ::obl::P m5 [expr {$g4_x - $hw}] [expr {$g4_y - $hw}] [expr {$xe + $hw}] [expr {$g4_y + $hw}]
    lassign [${B}::pin termination b $tgx $tgy] bx1 by1 bx2 by2
    lassign [dict get $pins gate_bias bias] qx1 qy1 qx2 qy2
    lassign [dict get $bbox gate_bias] gbx1 gby1 gbx2 gby2
    set gbx [expr {$tgx + $rx2 + 12.0 - $gbx1}]
    set gby [expr {$tgy - 25.0}]
    ${B}::place gate_bias $gbx $gby
    set yb [expr {($by1 + $by2) / 2.0}]
    set xb [expr {$bx1 + 4.0}]
    ::obl::P via1 [expr {$xb - 0.4}] [expr {$yb - 0.4}] [expr {$xb + 0.4}] [expr {$yb + 0.4}]
    set qx [expr {$gbx + ($qx1 + $qx2) / 2.0}]
    set qy [expr {$gby + ($qy1 + $qy2) / 2.0}]
    ::obl::P m2 [expr {$xb - 0.6}] [expr {$yb - 0.6}] [expr {$qx + 0.5}] [expr {$yb + 0.6}]
    ::obl::P m2 [expr {$qx - 0.5}] $qy [expr {$qx + 0.5}] [expr {$yb + 0.6}]

    # ---- decap, west, under the drain termination ---------------------------
    lassign [dict get $bbox decap] cx1 cy1 cx2 cy2
    set dpx [expr {[lindex $vdd_td 0] - 30.0 - $cx2}]
    set dpy [expr {$ycell - 30.0 - $cy1}]
    ${B}::place decap $dpx $dpy
    lassign [${B}::pin decap top $dpx $dpy] ux1 uy1 ux2 uy2

    # ---- rails ---------------------------------------------------------------
    # vss (met3) under the gain cells, from the decap's bottom plate to the gate
    # bias's MiM bottom plate; each gain cell's source drops to it
    set yss [expr {$ycell - 18.0}]
    set gb_plate_x [expr {$gbx + 20.0}]
    ::obl::P m3 [expr {$dpx + $cx2 - 10.0}] [expr {$yss - 3.0}] $gb_plate_x [expr {$yss + 3.0}]
    foreach cl $cells {
        lassign $cl ox oy
        ::obl::P m3 [expr {$ox - 0.5}] $yss [expr {$ox + 0.5}] [expr {$oy - 1.5}]
    }
    set vss_rail [list [expr {$dpx + $cx2 - 10.0}] [expr {$yss - 3.0}] [expr {$dpx + $cx2}] [expr {$yss + 3.0}]]
    # the gate bias's bottom plate reaches down to the rail
    ::obl::P m3 [expr {$gb_plate_x - 3.0}] [expr {$yss - 3.0}] $gb_plate_x [expr {$gby + $gby1 + 2.0}]

    # vdd (met4): decap top bar -> east along y_vdd -> drain termination (a) and
    # gate bias (vdd)
    # (the decap's top bar runs above its capacitors: it is extended east past the
    # bottom plate, and the rail goes down outside the array)
    set yvd [expr {$ycell + 30.0}]
    set xr [expr {$dpx + $cx2 + 6.0}]
    ::obl::P m4 [expr {$ux2 + 150.0}] $uy1 [expr {$xr + 4.0}] $uy2
    ::obl::P m4 $xr [expr {$yvd - 2.0}] [expr {$xr + 4.0}] $uy2
    lassign [dict get $pins gate_bias vdd] vx1 vy1 vx2 vy2
    set gvx [expr {$gbx + $gbx1 - 12.0}]
    set gvy [expr {$gby + ($vy1 + $vy2) / 2.0}]
    ::obl::P m4 $xr [expr {$yvd - 2.0}] [expr {$gvx + 3.0}] [expr {$yvd + 2.0}]
    ::obl::P m4 [lindex $vdd_td 0] [expr {$yvd - 2.0}] [expr {[lindex $vdd_td 0] + 4.0}] [lindex $vdd_td 1]
    # gate bias vdd pin (m1) west to a stack, up to m4, up to the rail
    ::obl::P m1 [expr {$gvx - 0.6}] [expr {$gby + $vy1}] [expr {$gbx + $vx2}] [expr {$gby + $vy2}]
    set xe [${B}::stack $gvx $gvy 1 4]
    ::obl::P m4 [expr {$xe - 1.0}] [expr {$gvy - 1.0}] [expr {$xe + 3.0}] [expr {$yvd + 2.0}]

    # ---- ports ---------------------------------------------------------------
    ${B}::port in  m4 1 $in_bar
    ${B}::port out m3 2 [list [lindex $out_plate 0] [lindex $out_plate 1] [expr {[lindex $out_plate 0] + 2.0}] [expr {[lindex $out_plate 1] + 2.0}]]
    ${B}::port vdd m4 3 [list $ux1 $uy1 [expr {$ux1 + 2.0}] $uy2]
    ${B}::port vss m3 4 $vss_rail
    ::obl::finish
    return $name
}
