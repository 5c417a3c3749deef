# Lab 4 (layout) -- library of cell generators for Magic 8.3 (sky130A).
#
# Sourced inside Magic (batch: magic -dnull -noconsole -rcfile .../sky130A.magicrc).
# Every proc draws one cell named by its first argument, from parameters, using
# only Magic layout commands and the kit's device generators.  All coordinates
# are in microns, rounded to the 0.005 um manufacturing grid.
#
# The defaults are the devices of labs/3-amplifier/ref/da_amp.sp (see
# layout/README.md for the one exception, the gate resistor's length).
#
# Public procs (these are the ones the sandbox exposes to student scripts):
#   gain_cell_draw   name ?W nf L rg_w rg_l rg_n?   nfet_01v8 (strapped fingers, guard ring)
#                        + rg_n x res_high_po rg_w x rg_l in parallel as series gate resistor
#   termination_draw name ?W L n?                   n x res_high_po W x L in parallel
#   mim_draw         name ?w l nx ny?               nx x ny cap_mim_m3_1 in parallel
#   gate_bias_draw   name ?rw rl W nf L cw cl cnx cny?   current-mirror reference: res_high_po
#                        vdd->bias, diode nfet bias->vss, cnx x cny MiM bias->vss
#   spiral_draw      name geom                      the square spiral of lib/spiral.tcl
#                        (geom: dict turns width spacing din metal) + underpass + rm lead
#   spiral::model    geom                           lib/spiral.tcl: L, Rs, Csub, dout, length ...
#   spiral::segments geom                           lib/spiral.tcl: centre-line segment lengths
#   res_high_po_ohms W L                            kit formula (field notes), one segment
#
# The spiral's geometry is not computed here: spiral_draw draws the centre-line
# path of spiral::segments (lib/spiral.tcl, the same code the lumped model uses).

namespace eval ::obl {
    variable grid 0.005
    variable lib [file normalize [file join [file dirname [info script]] .. .. .. lib]]
}
source [file join $::obl::lib spiral.tcl]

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

# The kit generator for a res_high_po of width W: the fixed-width variant when W
# is a kit width; otherwise the widest variant below W with its width limits
# opened to W (the body is drawn W wide and extracts as the generic
# sky130_fd_pr__res_high_po w=W).  Returns {type extra-parameters}.
proc ::obl::hipo {W} {
    set m {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
    set best ""
    foreach {w v} $m {
        if {abs($W - $w) < 1e-6} { return [list sky130_fd_pr__res_high_po_$v {}] }
        if {$w < $W} { set best $v }
    }
    if {$best eq ""} { error "res_high_po width $W is below the kit minimum 0.35 um" }
    return [list sky130_fd_pr__res_high_po_$best [list wmin $W wmax $W]]
}

# Head metal of a res_high_po generator cell (centre at 0,0; body length L
# along y, segment pitch W + 0.48 along x): each head's met1 covers
# x = xc +- (W/2 - 0.2), |y| = L/2 + 0.3 .. L/2 + 1.7 (measured on the kit cells).
proc ::obl::head_y {L} { list [expr {$L / 2.0 + 0.3}] [expr {$L / 2.0 + 1.7}] }

# ---- strapped nfet (gain cell and bias mirror) -----------------------------
# nfet_01v8 of total width W in nf fingers (W/nf per finger), length L, centred at
# (0,0), guard ring.  Gates strapped on met1 above and below the fingers and by a
# met1 strip on the left (x = xs1..xs2, from y = ylo up to the top strap); drains
# (odd diffusion stripes) on a met2 bar in the upper half, y 0.3 .. h-0.15, from
# x = xdl to xdr; sources (even stripes) and the guard ring on a met2 bar in the
# lower half.  Returns a dict of the coordinates the caller connects to.
proc ::obl::nfet_core {W nf L ylo xdl xdr} {
    set wf [g [expr {double($W) / $nf}]]
    if {$wf < 1.4} { error "nfet: W/nf = $wf um is below 1.4 um (via room)" }
    if {abs($wf * $nf - $W) > 1e-6} { error "nfet: W = $W is not nf = $nf fingers on the 0.005 um grid" }
    lassign [dev sky130_fd_pr__nfet_01v8 [list w $wf l $L nf $nf m 1 guard 1 viagb 100] 0 0] inst fb
    set p  [expr {$L + 0.33}]          ;# finger pitch of the generator
    set hx [expr {$nf / 2.0 * $p}]     ;# outermost diffusion stripe x
    set h  [expr {$wf / 2.0}]
    set gx [expr {$hx + 0.655}]        ;# guard ring x
    set xs1 [expr {-($gx + 0.9)}]      ;# gate strip (met1) x range
    set xs2 [expr {-($gx + 0.5)}]
    P m1 $xs1 [expr {$h + 0.16}] [expr {$hx - 0.095}] [expr {$h + 0.39}]
    P m1 $xs1 [expr {-($h + 0.39)}] [expr {$hx - 0.095}] [expr {-($h + 0.16)}]
    P m1 $xs1 [expr {min($ylo, -($h + 0.39))}] $xs2 [expr {$h + 0.39}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xk [expr {($k - $nf / 2.0) * $p}]
        # met1 overhang of the via along the stripe (via.5a), then the via
        if {$k % 2} {
            P m1 [expr {$xk - 0.13}] 0.21 [expr {$xk + 0.13}] [expr {$h - 0.06}]
            P via1 [expr {$xk - 0.13}] 0.3 [expr {$xk + 0.13}] [expr {$h - 0.15}]
        } else {
            P m1 [expr {$xk - 0.13}] [expr {-($h - 0.06)}] [expr {$xk + 0.13}] -0.21
            P via1 [expr {$xk - 0.13}] [expr {-($h - 0.15)}] [expr {$xk + 0.13}] -0.3
        }
    }
    P m2 [expr {min($xdl, -$hx - 0.23)}] 0.3 [expr {max($xdr, $hx + 0.23)}] [expr {$h - 0.15}]
    # guard ring (met1 on its bottom side) to the source bar
    P m1 [expr {-$hx - 0.4}] [expr {-($h + 0.915)}] [expr {$hx + 0.4}] [expr {-($h + 0.655)}]
    P via1 [expr {-$hx}] [expr {-($h + 0.915)}] $hx [expr {-($h + 0.655)}]
    P m2 [expr {-$hx - 0.23}] [expr {-($h + 0.915)}] [expr {$hx + 0.23}] -0.3
    return [dict create wf $wf h $h hx $hx gx $gx xs1 $xs1 xs2 $xs2 fb $fb \
        ybot [expr {-($h + 0.915)}] ytop [expr {$h + 0.39}]]
}

# ---- 1. gain cell ------------------------------------------------------------
# nfet_01v8 W / nf / L (da_amp XM1: W=120 nf=48 L=0.15, fingers of 2.5 um),
# strapped (see ::obl::nfet_core), guard ring to vss.  Series gate resistor
# (da_amp XRg1): rg_n segments of res_high_po rg_w x rg_l in parallel, below the
# transistor; their top heads are joined by a met1 bar that the gate strip
# reaches, their bottom heads by a met1 bar that is the gate port.  The
# resistors' guard ring (met1 on its right side) is tied to vss, so their body
# terminal is vss as in da_amp.
# Ports: drain (met2), gate (met1, before the gate resistor), vss (met2).
proc gain_cell_draw {name {W 120} {nf 48} {L 0.15} {rg_w 5.73} {rg_l 0.51} {rg_n 6}} {
    ::obl::newcell $name
    lassign [::obl::hipo $rg_w] rtype rextra
    # resistor array first (its size sets where the gate strip ends)
    lassign [::obl::dev $rtype [dict merge [list w $rg_w l $rg_l nx $rg_n viagr 100] $rextra] 0 0] rinst rfb
    set wf [::obl::g [expr {double($W) / $nf}]]
    set h [expr {$wf / 2.0}]
    set yr [expr {-($h + 0.915) - 1.5 - [lindex $rfb 3]}]
    ::obl::moveinst $rinst $rfb 0 $yr
    lassign [::obl::head_y $rg_l] hy1 hy2
    set pitch [expr {$rg_w + 0.48}]
    set xa [expr {-($rg_n - 1) / 2.0 * $pitch - ($rg_w / 2.0 - 0.2)}]
    set xb [expr {-$xa}]
    # top heads bar (gate side) and bottom heads bar (gate port)
    ::obl::P m1 $xa [expr {$yr + $hy1}] $xb [expr {$yr + $hy2}]
    ::obl::P m1 $xa [expr {$yr - $hy2}] $xb [expr {$yr - $hy1}]

    set xd2 [expr {($nf / 2.0) * ($L + 0.33) + 0.655 + 3.0}]
    set n [::obl::nfet_core $W $nf $L [expr {$yr + $hy1}] 0 $xd2]
    dict with n {}
    if {$xs1 < $xa} { error "gain_cell_draw: the gate resistor array is narrower than the transistor" }
    # resistor guard ring (met1, right side) -> transistor guard ring / vss
    set xg [lindex $rfb 2]
    ::obl::P m1 [expr {$hx + 0.4}] $ybot [expr {$xg + 0.145}] [expr {$ybot + 0.26}]
    ::obl::P m1 [expr {$xg - 0.145}] $yr [expr {$xg + 0.145}] [expr {$ybot + 0.26}]

    ::obl::pin drain m2 1 [expr {$xd2 - 1.0}] 0.3 $xd2 [expr {$h - 0.15}]
    ::obl::pin gate  m1 2 $xa [expr {$yr - $hy2}] [expr {$xa + 1.0}] [expr {$yr - $hy1}]
    ::obl::pin vss   m2 3 [expr {-$hx}] $ybot [expr {-$hx + 1.0}] [expr {$ybot + 0.26}]
    ::obl::finish
    return $name
}

# ---- 2. termination --------------------------------------------------------
# n segments of res_high_po (width W, body length L) in parallel (da_amp
# XRterm_g / XRterm_d: 3 x 5.73 x 1.36).
# R = (345.8/(W+0.156) + 325 (L+0.247)/W) / n ; 5.73 x 1.36 x 3 -> 49.97 ohm.
# Ports: a (top heads, met1), b (bottom heads, met1).  The resistors' own guard
# ring is left to the substrate (the cell has no vss port).
proc termination_draw {name {W 5.73} {L 1.36} {n 3}} {
    lassign [::obl::hipo $W] type extra
    ::obl::newcell $name
    ::obl::dev $type [dict merge [list w $W l $L nx $n] $extra] 0 0
    set pitch [expr {$W + 0.48}]
    set xa [expr {-($n - 1) / 2.0 * $pitch - ($W / 2.0 - 0.2)}]
    set xb [expr {-$xa}]
    lassign [::obl::head_y $L] y1 y2
    ::obl::P m1 $xa $y1 $xb $y2
    ::obl::P m1 $xa [expr {-$y2}] $xb [expr {-$y1}]
    ::obl::pin a m1 1 $xa $y1 [expr {$xa + 1.0}] $y2
    ::obl::pin b m1 2 $xa [expr {-$y2}] [expr {$xa + 1.0}] [expr {-$y1}]
    ::obl::finish
    return $name
}

# ---- 3. MiM capacitor array (dc_block, decap, and inside gate_bias) ---------
# nx x ny cap_mim_m3_1 of w x l (2..30 um), first capacitor centred at (x0, y0).
# Bottom plates share one met3 plate under the array; top plates (met4) are
# joined by met4 bridges between rows and a met4 bar above the array.
# C = 2 fF/um2 (w+0.15)(l+0.15) each.  Returns {bx1 by1 bar_y1 bar_y2}: the
# lower-left corner of the met3 plate and the y range of the met4 bar.
proc ::obl::mim_array {w l nx ny x0 y0} {
    if {$w < 2 || $w > 30 || $l < 2 || $l > 30} { error "mim: w, l must be 2..30 um" }
    if {$nx < 1 || $ny < 1} { error "mim: nx, ny must be >= 1" }
    set px [expr {$w + 1.86 + 2.0}]
    set py [expr {$l + 0.4 + 2.0}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            dev sky130_fd_pr__cap_mim_m3_1 [list w $w l $l] [expr {$x0 + $i * $px}] [expr {$y0 + $j * $py}]
        }
    }
    set bx1 [expr {$x0 - ($w / 2.0 + 0.93)}]
    set bx2 [expr {$x0 + ($nx - 1) * $px + $w / 2.0 + 0.93}]
    set by1 [expr {$y0 - ($l / 2.0 + 0.2)}]
    set by2 [expr {$y0 + ($ny - 1) * $py + $l / 2.0 + 0.2}]
    P m3 $bx1 $by1 $bx2 $by2
    set tb [expr {$l / 2.0 - 0.195}]
    set ybar [expr {$y0 + ($ny - 1) * $py + $l / 2.0 + 1.5}]
    for {set i 0} {$i < $nx} {incr i} {
        set cx [expr {$x0 + $i * $px}]
        P m4 [expr {$cx - $w / 4.0}] [expr {$y0 + $tb}] [expr {$cx + $w / 4.0}] [expr {$ybar + 0.1}]
        for {set j 0} {$j < $ny - 1} {incr j} {
            P m4 [expr {$cx - $w / 4.0}] [expr {$y0 + $j * $py + $tb - 0.5}] \
                [expr {$cx + $w / 4.0}] [expr {$y0 + ($j + 1) * $py - $tb + 0.5}]
        }
    }
    P m4 [expr {$x0 - $w / 4.0}] $ybar [expr {$x0 + ($nx - 1) * $px + $w / 4.0}] [expr {$ybar + 3.0}]
    return [list $bx1 $by1 $ybar [expr {$ybar + 3.0}]]
}

# da_amp XCblk_in/out, XCdec_vdd: 24 x 30 x 30 (nx 6, ny 4) = 43.6 pF.
# Ports: top (met4), bottom (met3).
proc mim_draw {name {w 30} {l 30} {nx 6} {ny 4}} {
    ::obl::newcell $name
    lassign [::obl::mim_array $w $l $nx $ny 0 0] bx1 by1 yb1 yb2
    ::obl::pin top    m4 1 [expr {-$w / 4.0}] $yb1 [expr {-$w / 4.0 + 2.0}] $yb2
    ::obl::pin bottom m3 2 $bx1 $by1 [expr {$bx1 + 2.0}] [expr {$by1 + 2.0}]
    ::obl::finish
    return $name
}

# ---- 4. gate bias ----------------------------------------------------------
# The current mirror's reference of da_amp: XRref res_high_po rw x rl from vdd to
# bias (W=1 L=7.1, ~2.7 kohm), XMbias diode-connected nfet_01v8 W / nf / L
# (10 / 5 / 0.15) from bias to vss, XCdec_bias cnx x cny cap_mim_m3_1 cw x cl
# (6 x 4 of 30 x 30) from bias (met4 top plates) to vss (met3 bottom plate).
# Layout: resistor (vertical) left of the transistor, its bottom head on the
# transistor's gate strip; gate strip and drain bar joined by a via (diode);
# via stacks from the drain bar (met2 -> met4) and the source bar (met2 -> met3)
# to the MiM array on the right.  The resistor's guard ring (met1 on its bottom
# side) is tied to the transistor's guard ring (vss).
# Ports: vdd (met1, resistor top head), bias (met2, drain bar), vss (met2).
proc gate_bias_draw {name {rw 1} {rl 7.1} {W 10} {nf 4} {L 0.15} {cw 30} {cl 30} {cnx 6} {cny 4}} {
    ::obl::newcell $name
    set wf [::obl::g [expr {double($W) / $nf}]]
    set h [expr {$wf / 2.0}]
    set hx [expr {$nf / 2.0 * ($L + 0.33)}]
    set gx [expr {$hx + 0.655}]
    set xs1 [expr {-($gx + 0.9)}]
    set xs2 [expr {-($gx + 0.5)}]
    set xd [expr {$gx + 1.5}]                  ;# via stacks start here
    set n [::obl::nfet_core $W $nf $L 0 [expr {$xs1 - 0.015}] $xd]
    # diode: via1 on the gate strip under the drain bar
    set xv [expr {($xs1 + $xs2) / 2.0}]
    ::obl::P via1 [expr {$xv - 0.13}] 0.43 [expr {$xv + 0.13}] 0.69

    # reference resistor, left; bottom head centred on y = 0
    lassign [::obl::hipo $rw] rtype rextra
    lassign [::obl::dev $rtype [dict merge [list w $rw l $rl viagb 100] $rextra] 0 0] rinst rfb
    lassign [::obl::head_y $rl] hy1 hy2
    set yr [expr {($hy1 + $hy2) / 2.0}]
    set xr [expr {$xs1 - 1.0 - [lindex $rfb 2]}]
    ::obl::moveinst $rinst $rfb $xr $yr
    set hw [expr {$rw / 2.0 - 0.2}]
    # bottom head -> gate strip (bias)
    ::obl::P m1 [expr {$xr - $hw}] -0.35 $xs2 0.35
    # resistor guard ring bottom side -> transistor guard ring (vss)
    set yg [expr {$yr + [lindex $rfb 1]}]
    set ybot [dict get $n ybot]
    ::obl::P m1 [expr {$xr - 0.3}] $ybot [expr {-$hx - 0.4}] [expr {$ybot + 0.26}]
    ::obl::P m1 [expr {$xr - 0.3}] $ybot [expr {$xr + 0.3}] [expr {$yg + 0.1}]

    # MiM array on the right, first capacitor centred at (xcap, 0)
    set xcap [expr {$xd + 6.0 + $cw / 2.0 + 0.93}]
    ::obl::mim_array $cw $cl $cnx $cny $xcap 0
    # bias: drain bar -> met2 pad -> stack to met4 -> first top plate
    ::obl::P m2 $xd 0.3 [expr {$xd + 1.2}] 1.5
    set xe [::obl::stack [expr {$xd + 0.6}] 0.9 2 4]
    ::obl::P m4 [expr {$xe - 0.6}] 0.4 $xcap 1.4
    # vss: source bar -> met2 -> stack to met3 -> bottom plate
    ::obl::P m2 [expr {$hx + 0.23}] $ybot [expr {$xd + 1.2}] [expr {$ybot + 1.2}]
    set xe [::obl::stack [expr {$xd + 0.6}] [expr {$ybot + 0.6}] 2 3]
    ::obl::P m3 [expr {$xe - 0.6}] $ybot [expr {$xcap - $cw / 2.0}] [expr {$ybot + 1.2}]

    ::obl::pin vdd  m1 1 [expr {$xr - $hw}] [expr {$yr + $hy1}] [expr {$xr + $hw}] [expr {$yr + $hy2}]
    ::obl::pin bias m2 2 $xd 0.3 [expr {$xd + 1.2}] 1.5
    ::obl::pin vss  m2 3 [expr {-$hx}] $ybot [expr {-$hx + 1.0}] [expr {$ybot + 0.26}]
    ::obl::finish
    return $name
}

# ---- 5. square spiral ------------------------------------------------------
# Draws the spiral of lib/spiral.tcl for geom (dict turns width spacing din
# metal): the centre-line path of spiral::segments, outer terminal first,
# winding inwards counter-clockwise (E, N, W, S, ...), each segment painted
# width wide and extended width/2 past both of its end points (square corners
# and ends).  The outer terminal sits at (-d/2, -d/2), d = dout - width, so the
# drawn outline is dout x dout centred on (0,0) and the opening is din both ways
# for whole and half turns.  With a quarter turn left over (1.25, 2.75 ...) the
# same path has an opening of din - (width+spacing)/2 one way: lib/spiral.tcl's
# dout formula assumes whole or half turns, and the geometry check says so.
#   metal met5: spiral met5, underpass met4, vias via4, lead rm5
#   metal met4: spiral met4, underpass met3, vias via3, lead rm4
# Outer lead: 1 um of metal resistor in line with the first segment (extracts as
# sky130_fd_pr__res_generic_m5, W = width, L = 1) into pad "a" (width x width).
# Inner end: a via down to an underpass that leaves the spiral on the outer side
# of the last segment (to the right of its direction) and rises 3 um outside
# the outline into pad "b".
proc spiral_draw {name geom} {
    set m [spiral::model $geom]
    set segs [spiral::segments $geom]
    switch -- [dict get $m metal] {
        met5 { set M m5; set U m4; set V via4; set R rm5 }
        met4 { set M m4; set U m3; set V via3; set R rm4 }
    }
    set w [dict get $m width]
    if {$w < 1.6 || [dict get $m spacing] < 1.6} {
        error "spiral_draw: width and spacing must be >= 1.6 um (met5.1/met5.2)"
    }
    if {[dict get $m turns] < 1} { error "spiral_draw: at least one turn (below that the spiral has no opening din)" }
    ::obl::newcell $name
    set hw [expr {$w / 2.0}]
    set d [expr {[dict get $m dout] - $w}]
    set x [expr {-$d / 2.0}]; set y $x
    set x0 $x; set y0 $y
    set dirs {{1 0} {0 1} {-1 0} {0 -1}}
    set k 0
    foreach len $segs {
        if {$len <= 0} { error "spiral_draw: segment $k has length $len (din too small for the turns)" }
        lassign [lindex $dirs [expr {$k % 4}]] dx dy
        set nx [expr {$x + $dx * $len}]; set ny [expr {$y + $dy * $len}]
        ::obl::P $M [expr {min($x,$nx) - $hw}] [expr {min($y,$ny) - $hw}] \
                    [expr {max($x,$nx) + $hw}] [expr {max($y,$ny) + $hw}]
        set x $nx; set y $ny
        incr k
    }
    # outer lead, opposite to the first segment's direction (west)
    set xl [expr {$x0 - $hw}]
    ::obl::P $R [expr {$xl - 1.0}] [expr {$y0 - $hw}] $xl [expr {$y0 + $hw}]
    ::obl::P $M [expr {$xl - 1.0 - $w}] [expr {$y0 - $hw}] [expr {$xl - 1.0}] [expr {$y0 + $hw}]
    ::obl::pin a $M 1 [expr {$xl - 1.0 - $w}] [expr {$y0 - $hw}] [expr {$xl - 1.0}] [expr {$y0 + $hw}]
    # inner end (x, y): via down, underpass to the right of the last direction
    lassign [lindex $dirs [expr {($k - 1) % 4}]] dx dy
    set ux $dy; set uy [expr {-$dx}]
    set reach [expr {$d / 2.0 + $hw + 3.0 + $hw}]   ;# centre of pad b from the spiral centre
    set bx [expr {$ux != 0 ? $ux * $reach : $x}]
    set by [expr {$uy != 0 ? $uy * $reach : $y}]
    set vi [expr {$hw - 0.3}]
    ::obl::P $V [expr {$x - $vi}] [expr {$y - $vi}] [expr {$x + $vi}] [expr {$y + $vi}]
    ::obl::P $U [expr {min($x,$bx) - $hw}] [expr {min($y,$by) - $hw}] \
                [expr {max($x,$bx) + $hw}] [expr {max($y,$by) + $hw}]
    ::obl::P $M [expr {$bx - $hw}] [expr {$by - $hw}] [expr {$bx + $hw}] [expr {$by + $hw}]
    ::obl::P $V [expr {$bx - $vi}] [expr {$by - $vi}] [expr {$bx + $vi}] [expr {$by + $vi}]
    ::obl::pin b $M 2 [expr {$bx - $hw}] [expr {$by - $hw}] [expr {$bx - $hw + 0.2}] [expr {$by + $hw}]
    ::obl::finish
    return $name
}

# ---- 6. the whole amplifier (part 2) ----------------------------------------
source [file join [file dirname [info script]] block.tcl]
