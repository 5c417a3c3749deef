# Lab 4 flow: LVS schematics of the cells, generated from the amplifier's netlist
# and the spiral table (tclsh 8.6), so that the cells are checked against the
# devices Lab 3 signs off and nothing is written twice.
#
#   tclsh schematics.tcl <da_amp.sp> <spiral_table.tcl> <outdir>
#   source schematics.tcl; ::obl::sch::write_all <da_amp.sp> $spiral_table <outdir>
#
# Each cell takes its devices from named instances of da_amp (table `cells`
# below) with the instance's nets mapped to the cell's ports; instances that
# must be identical in da_amp (the four gain cells, both terminations, both DC
# blocks) are checked to be.  Device lines are written as the layout extracts
# them:
#   res_high_po W=<kit width>  -> sky130_fd_pr__res_high_po_<w> L=..  (fixed-width
#                                 kit cell; other widths stay generic W= L=)
#   m= / mult= / MF=           -> that many parallel instances (<inst>_1 ...)
#   nfet_01v8                  -> L W nf (ad/as/pd/ps are ignored by LVS)
# One layout limit is applied and reported: a res_high_po body shorter than
# `hipo_lmin` cannot be drawn DRC-clean (see below); its schematic length
# becomes hipo_lmin and the change is returned as a deviation.
# Spiral cells: the met5 (met4) spiral extracts as a wire; its 1 um rm5 (rm4)
# lead extracts as res_generic_m5 (_m4) W=<width> L=1 between ports a and b.
#
# write_all returns a list of deviations {cell instance param from to why}.

namespace eval ::obl::sch {
    # cell -> ports, da_amp instances (in order), net map, groups that must be identical
    variable cells {
        gain_cell   {ports {drain gate vss} from {XRg1 XM1}
                     nets {d1 drain g1 gate gi1 gi vss vss}
                     same {{XRg1 XRg2 XRg3 XRg4} {XM1 XM2 XM3 XM4}}}
        termination {ports {a b} from {XRterm_g}
                     nets {g4 a vbias b vss sub}
                     same {{XRterm_g XRterm_d}}}
        dc_block    {ports {top bottom} from {XCblk_in}
                     nets {in top g0 bottom}
                     same {{XCblk_in XCblk_out}}}
        decap       {ports {top bottom} from {XCdec_vdd}
                     nets {vdd top vss bottom}
                     same {}}
        gate_bias   {ports {vdd bias vss} from {XRref XMbias XCdec_bias}
                     nets {vdd vdd vbias bias vss vss}
                     same {}}
    }
    variable kit_widths {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}
    # The kit's Magic generator draws a res_high_po body (xhrpoly) 0.16 um
    # shorter than the length it extracts (tech file: l=l+0.16), and the full
    # DRC deck asks xhrpoly >= 0.35 um in both directions (P+ poly.1a): the
    # shortest DRC-clean extracted length is 0.51 um.
    variable hipo_lmin 0.51
    variable spiral_lead 1.0
}

# Instances of a SPICE deck: dict name -> {nodes model params}; params keys in
# lower case.  Continuation lines (+) are joined; comments skipped.
proc ::obl::sch::read_deck {path} {
    set f [open $path]; set text [read $f]; close $f
    set lines {}
    foreach ln [split $text \n] {
        set t [string trim $ln]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        if {[string index $t 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $t 1 end]"
        } else {
            lappend lines $t
        }
    }
    set inst {}
    foreach ln $lines {
        if {![regexp -nocase {^x} $ln]} continue
        set toks [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $ln =]]
        set nodes {}; set model ""; set params {}
        foreach t [lrange $toks 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $t -> k v]} {
                dict set params [string tolower $k] $v
            } elseif {$model eq "" && [string match -nocase sky130_* $t]} {
                set model $t
            } elseif {$model eq ""} {
                lappend nodes $t
            }
        }
        dict set inst [lindex $toks 0] [list $nodes $model $params]
    }
    return $inst
}

proc ::obl::sch::num {x} { return [format %g $x] }

# Device lines of one instance, as the layout extracts them.
proc ::obl::sch::device_lines {cell name nodes model params netmap devvar} {
    variable kit_widths
    variable hipo_lmin
    upvar 1 $devvar dev
    set mult 1
    foreach k {m mult mf} {
        if {[dict exists $params $k]} { set mult [expr {max($mult, int([dict get $params $k]))}] }
    }
    set nn [lmap n $nodes { expr {[dict exists $netmap $n] ? [dict get $netmap $n] : $n} }]
    switch -glob -- $model {
        sky130_fd_pr__res_high_po {
            set W [dict get $params w]; set L [dict get $params l]
            if {$L < $hipo_lmin - 1e-9} {
                lappend dev [list $cell $name L $L $hipo_lmin \
                    "res_high_po body shorter than $hipo_lmin um is not DRC-clean with the kit generator (xhrpoly width 0.35 um, extracted l = drawn + 0.16)"]
                set L $hipo_lmin
            }
            set dm $model; set ps "W=[num $W] L=[num $L]"
            foreach {kw v} $kit_widths {
                if {abs($W - $kw) < 1e-6} { set dm ${model}_$v; set ps "L=[num $L]" }
            }
        }
        sky130_fd_pr__nfet_01v8 {
            set dm $model
            set ps "L=[num [dict get $params l]] W=[num [dict get $params w]]"
            if {[dict exists $params nf]} { append ps " nf=[dict get $params nf]" }
        }
        sky130_fd_pr__cap_mim_m3_1 {
            set dm $model
            set ps "W=[num [dict get $params w]] L=[num [dict get $params l]]"
        }
        default { error "schematics: $name: device $model is not one the lab draws" }
    }
    set out {}
    for {set k 1} {$k <= $mult} {incr k} {
        set nm [expr {$mult > 1 ? "${name}_$k" : $name}]
        lappend out "$nm [join $nn] $dm $ps"
    }
    return $out
}

proc ::obl::sch::cell_text {cell deck devvar {source da_amp}} {
    variable cells
    upvar 1 $devvar dev
    set c [dict get $cells $cell]
    foreach group [dict get $c same] {
        set ref [lindex $group 0]
        foreach o $group {
            if {![dict exists $deck $o]} { error "schematics: da_amp has no instance $o" }
            if {[lrange [dict get $deck $o] 1 2] ne [lrange [dict get $deck $ref] 1 2]} {
                error "schematics: $o and $ref differ in da_amp, but both are cell $cell"
            }
        }
    }
    set t "* $cell: Lab 4 LVS schematic, generated by layout/schematics.tcl from $source:\n"
    set body ""
    foreach i [dict get $c from] {
        if {![dict exists $deck $i]} { error "schematics: da_amp has no instance $i" }
        lassign [dict get $deck $i] nodes model params
        set src "$i [join $nodes] $model"
        dict for {k v} $params { append src " $k=$v" }
        append t "*   $src\n"
        foreach ln [device_lines $cell $i $nodes $model $params [dict get $c nets] dev] {
            append body $ln \n
        }
    }
    append t "* nets: [dict get $c nets] (da_amp -> cell)\n"
    append t ".subckt $cell [join [dict get $c ports]]\n" $body ".ends\n"
    return $t
}

proc ::obl::sch::spiral_text {cell geom} {
    variable spiral_lead
    set w [dict get $geom width]
    set m [string index [dict get $geom metal] end]    ;# met5 -> 5, met4 -> 4
    return "* $cell: Lab 4 LVS schematic, generated by layout/schematics.tcl from the spiral table\n*   [list $geom]\n* The spiral extracts as a wire; its $spiral_lead um rm$m lead as res_generic_m$m.\n.subckt $cell a b\nR1 a b sky130_fd_pr__res_generic_m$m W=[num $w] L=[num $spiral_lead]\n.ends\n"
}

# The spiral cell of a table row: spiral_<name> (the name kept if it already
# starts with spiral_, as lib/spiral.tcl's write_file does).
proc ::obl::sch::spiral_cell {name} {
    expr {[string match spiral_* $name] ? $name : "spiral_$name"}
}

# The whole amplifier (Lab 4 part 2): da_amp as instances of the lab's cells, each
# copy's nets taken from the da_amp instances it stands for; every device and
# spiral of da_amp must belong to exactly one copy.  Returns the subckt text
# (cell definitions first).
proc ::obl::sch::block_text {deck table cell_texts {source da_amp}} {
    variable cells
    set used {}
    set top ""
    foreach cell [dict keys $cells] {
        set c [dict get $cells $cell]
        set from [dict get $c from]
        set n 1
        foreach g [dict get $c same] { set n [llength $g] }
        for {set i 0} {$i < $n} {incr i} {
            set insts {}
            foreach f $from {
                set inst $f
                foreach g [dict get $c same] {
                    if {[lindex $g 0] eq $f} { set inst [lindex $g $i] }
                }
                if {$n > 1 && $inst eq $f && $i > 0} { error "schematics: $cell copy [expr {$i+1}] has no instance for $f" }
                if {![dict exists $deck $inst]} { error "schematics: da_amp has no instance $inst" }
                if {$inst in $used} { error "schematics: $inst belongs to two cells" }
                lappend used $inst
                dict set insts $f $inst
            }
            set nets {}
            foreach p [dict get $c ports] {
                set net ""
                dict for {dn cp} [dict get $c nets] {
                    if {$cp ne $p || $net ne ""} continue
                    foreach f $from {
                        set j [lsearch -exact [lindex [dict get $deck $f] 0] $dn]
                        if {$j >= 0} {
                            set net [lindex [dict get $deck [dict get $insts $f]] 0 $j]
                            break
                        }
                    }
                }
                if {$net eq ""} { error "schematics: no da_amp net for $cell port $p" }
                lappend nets $net
            }
            # a cell-internal net that is one of da_amp's pins (the terminations' body,
            # on vss) becomes a pin of the cell in the block: the layout's substrate
            dict for {dn cn} [dict get $c nets] {
                if {$cn ni [dict get $c ports] && $dn in {in out vdd vss}} { lappend nets $dn }
            }
            append top "X${cell}_[expr {$i + 1}] [join $nets] $cell\n"
        }
    }
    dict for {inst v} $deck {
        lassign $v nodes model
        if {$model eq "" && [string match spiral_* [lindex $nodes end]]} {
            set sc [lindex $nodes end]
            if {![dict exists $cell_texts $sc]} { error "schematics: $inst uses $sc, which has no row in the spiral table" }
            append top "$inst [lindex $nodes 0] [lindex $nodes 1] $sc\n"
        } elseif {$inst ni $used} {
            error "schematics: da_amp instance $inst is in none of the lab's cells"
        }
    }
    set t "* da_amp: Lab 4 part 2 LVS schematic, generated by layout/schematics.tcl from $source\n"
    dict for {cell text} $cell_texts {
        if {[dict exists $cells $cell]} {
            set c [dict get $cells $cell]
            set extra {}
            dict for {dn cn} [dict get $c nets] {
                if {$cn ni [dict get $c ports] && $dn in {in out vdd vss}} { lappend extra $cn }
            }
            if {[llength $extra]} {
                set text [string map [list ".subckt $cell [join [dict get $c ports]]\n" \
                    ".subckt $cell [join [concat [dict get $c ports] $extra]]\n"] $text]
            }
        }
        append t $text
    }
    append t ".subckt da_amp in out vdd vss\n" $top ".ends\n"
    return $t
}

proc ::obl::sch::write_all {ampfile table outdir} {
    variable cells
    file mkdir $outdir
    set deck [read_deck $ampfile]
    set dev {}
    set texts {}
    foreach cell [dict keys $cells] {
        dict set texts $cell [cell_text $cell $deck dev $ampfile]
    }
    dict for {name geom} $table {
        dict set texts [spiral_cell $name] [spiral_text [spiral_cell $name] $geom]
    }
    dict set texts da_amp [block_text $deck $table $texts $ampfile]
    dict for {cell text} $texts {
        set f [open [file join $outdir $cell.spice] w]
        puts -nonewline $f $text
        close $f
    }
    return $dev
}

if {[info exists ::argv0] && [file tail $::argv0] eq "schematics.tcl"} {
    if {[llength $::argv] != 3} {
        puts stderr "usage: tclsh schematics.tcl da_amp.sp spiral_table.tcl outdir"; exit 2
    }
    lassign $::argv amp tbl out
    source $tbl
    foreach d [::obl::sch::write_all $amp $spiral_table $out] { puts "deviation: $d" }
}
