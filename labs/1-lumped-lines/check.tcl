# Lab 1 checker: lumped L- and T-sections against the closed forms of seed 000, eqs. (5)-(10).
namespace eval lab {
    variable title "Lumped lines: L- and T-type sections vs the closed forms (5)-(10)"
    variable default_corners {tt ff ss}
    variable checks {
        L_section   "L-section (l_line, l_section): Zin vs exact (7) over the grid, vs simplified (9) below f0/5, iterative impedance vs (5) below cut-off"
        T_section   "T-section (t_line, t_section): Zin vs exact (8), vs simplified (10) below f0/5, image impedance vs (6) below cut-off"
        L_flatter   "the L-section's Zin moves less with frequency than the T-section's: max |Zin(f) - Zin(fmin)| for f <= f0/5"
        termination "the declared load equals the line impedance sqrt(l_sec/c_sec)"
    }
    # frequency grid: points per decade, start, and end as a multiple of the L-section cut-off
    variable points 40
    variable fmin 1e8
    variable fmax_over_fc 3.0
}

proc lab::grade {ctx} {
    set sub [dict get $ctx submission]
    if {[file isdirectory $sub]} { set sub [file join $sub sections.sp] }
    set deck [dalab::sandbox::load_deck $sub [dict get $ctx labdir]]
    foreach s {l_section t_section} { dalab::sandbox::require_subckt $deck $s {in out vss} }
    foreach s {l_line t_line} { dalab::sandbox::require_subckt $deck $s {in vss} }
    foreach p {l_sec c_sec r_shunt r_load} { set v($p) [dalab::sandbox::require_param $deck $p] }
    foreach p {l_sec c_sec r_shunt r_load} {
        if {$v($p) <= 0} { dalab::ungradable "[dict get $deck name]: .param $p must be positive" }
    }
    set L $v(l_sec); set C $v(c_sec); set r $v(r_shunt); set R $v(r_load)
    set pi $dalab::lines::pi
    set f0 [expr {1.0/(2*$pi*sqrt($L*$C))}]          ;# w0 = 1/sqrt(LC), the paper's condition
    set fc_L [expr {1.0/($pi*sqrt($L*$C))}]          ;# L-section (total series L) cut-off
    set fc_T [expr {1.0/($pi*sqrt(2*$L*$C))}]        ;# T-section of eq. (8): series 2L
    set fsimple [expr {$f0/5.0}]
    set z0 [expr {sqrt($L/$C)}]

    # termination: declared values only, once
    set mis [expr {100.0*abs($R - $z0)/$z0}]
    dalab::report::row termination "r_load=[dalab::fmt $R] vs sqrt(L/C)=[dalab::fmt $z0] ohm" $mis term_match

    # one run per corner, in parallel
    set template [dalab::ngspice::read_file [file join [dict get $ctx labdir] benches zin.sp]]
    set jobs {}
    foreach corner [dict get $ctx corners] {
        set rundir [file join [dict get $ctx out] run-$corner]
        set text [dalab::ngspice::fill $template [dict create KIT_LIB [dalab::ngspice::kit_lib] \
            CORNER $corner TEMP 27 SUBMISSION $sub POINTS $lab::points FMIN $lab::fmin \
            FMAX [format %.6g [expr {$lab::fmax_over_fc*$fc_L}]]]]
        dalab::ngspice::prepare $rundir $text
        lappend jobs [dict create name $corner rundir $rundir]
    }
    puts stderr "Lab 1: [llength $jobs] ngspice runs (corners [join [dict get $ctx corners] {, }])"
    set runs [dalab::ngspice::run_jobs $jobs 120 "zin"]

    set plotted 0
    foreach corner [dict get $ctx corners] {
        set res [dict get $runs $corner]
        set cond "$corner 27C"
        set why [dalab::ngspice::why $res]
        if {$why ne ""} {
            foreach chk {L_section T_section L_flatter} { dalab::report::row_error $chk $cond $why }
            continue
        }
        set data [read_zin [file join [dict get $res rundir] zin.dat]]
        set m [measure $data $L $C $r $R $fsimple $fc_L $fc_T]
        set g "f <= [dalab::fmt [expr {$fsimple/1e9}]] GHz"
        dalab::report::row L_section "$cond exact (7), grid to [dalab::fmt [expr {3*$fc_L/1e9}]] GHz" [dict get $m L_exact] zin_exact
        dalab::report::row L_section "$cond simplified (9), $g" [dict get $m L_simple] zin_simple
        dalab::report::row L_section "$cond iterative (5), f < [dalab::fmt [expr {0.9*$fc_L/1e9}]] GHz" [dict get $m L_z0] z0_iter \
            "from the C end: -jwL/2+sqrt(..); (5) as printed (+jwL/2) differs here by [dalab::fmt [dict get $m L_z0_printed]] % and holds from the L end to [dalab::fmt [dict get $m L_z0_port2]] %"
        dalab::report::row T_section "$cond exact (8), grid to [dalab::fmt [expr {3*$fc_L/1e9}]] GHz" [dict get $m T_exact] zin_exact
        dalab::report::row T_section "$cond simplified (10), $g" [dict get $m T_simple] zin_simple
        dalab::report::row T_section "$cond image (6) L->2L, f < [dalab::fmt [expr {0.9*$fc_T/1e9}]] GHz" [dict get $m T_z0] z0_iter \
            "(6) as printed (arms L/2) differs by [dalab::fmt [dict get $m T_z0_printed]] %"
        set mL [dict get $m L_move]
        set mT [dict get $m T_move]
        dalab::report::row_compare L_flatter "$cond max|Zin-Zin(fmin)|, $g" $mL ohm "< T: [dalab::fmt $mT] ohm" \
            "L moves less (Fig. 6)" [expr {$mL < $mT}]
        if {!$plotted} {
            plot $data $L $C $r $R [dict get $ctx out] $corner
            set plotted 1
        }
    }
    dalab::report::note "f0 = 1/(2 pi sqrt(LC)) = [dalab::fmt [expr {$f0/1e9}]] GHz; cut-off L-section [dalab::fmt [expr {$fc_L/1e9}]] GHz, T-section (series 2L) [dalab::fmt [expr {$fc_T/1e9}]] GHz"
    dalab::report::note "ideal L, C and R do not change with the model corner: the corners load the kit to show the bench runs at each"
}

# zin.dat columns: frequency then re/im pairs of the vectors named in the bench
proc lab::read_zin {path} {
    if {![file exists $path]} { error "bench wrote no zin.dat" }
    set f [open $path r]
    gets $f header
    set rows {}
    while {[gets $f line] >= 0} {
        set t [regexp -all -inline {\S+} $line]
        if {[llength $t] != 21} continue
        lappend rows $t
    }
    close $f
    return $rows
}

proc lab::cx {row i} { return [list [lindex $row [expr {2*$i+1}]] [lindex $row [expr {2*$i+2}]]] }

proc lab::measure {data L C r R fsimple fc_L fc_T} {
    namespace upvar ::dalab::lines pi pi
    set m [dict create L_exact 0 L_simple 0 T_exact 0 T_simple 0 L_z0 0 L_z0_port2 0 L_z0_printed 0 T_z0 0 T_z0_printed 0]
    set zl0 [cx [lindex $data 0] 0]
    set zt0 [cx [lindex $data 0] 1]
    set mL 0; set mT 0
    foreach row $data {
        set f [lindex $row 0]
        set w [expr {2*$pi*$f}]
        set zl [cx $row 0]
        set zt [cx $row 1]
        set upd {{key val} {
            upvar m m
            if {$val > [dict get $m $key]} { dict set m $key $val }
        }}
        apply $upd L_exact [dalab::lines::relerr $zl [dalab::lines::zin_L_exact $w $L $C $r $R]]
        apply $upd T_exact [dalab::lines::relerr $zt [dalab::lines::zin_T_exact $w $L $C $r $R]]
        if {$f <= $fsimple} {
            apply $upd L_simple [dalab::lines::relerr $zl [dalab::lines::zin_L_simple $w $L $C $r $R]]
            apply $upd T_simple [dalab::lines::relerr $zt [dalab::lines::zin_T_simple $w $L $C $r $R]]
            set mL [expr {max($mL, [math::complexnumbers::mod [math::complexnumbers::- $zl $zl0]])}]
            set mT [expr {max($mT, [math::complexnumbers::mod [math::complexnumbers::- $zt $zt0]])}]
        }
        # two-ports from the open/short runs
        lassign [dalab::lines::abcd [cx $row 2] [cx $row 3] [cx $row 4] [cx $row 5]] A B Cc D
        if {$f < 0.9*$fc_L} {
            apply $upd L_z0 [dalab::lines::relerr [dalab::lines::iterative $A $B $Cc $D] [dalab::lines::z0_L_input $w $L $C $r]]
            apply $upd L_z0_printed [dalab::lines::relerr [dalab::lines::iterative $A $B $Cc $D] [dalab::lines::z0_L_printed $w $L $C $r]]
            # from port 2 the section shows the printed form of (5)
            apply $upd L_z0_port2 [dalab::lines::relerr [dalab::lines::iterative $D $B $Cc $A] [dalab::lines::z0_L_printed $w $L $C $r]]
        }
        lassign [dalab::lines::abcd [cx $row 6] [cx $row 7] [cx $row 8] [cx $row 9]] A B Cc D
        if {$f < 0.9*$fc_T} {
            set zi [dalab::lines::iterative $A $B $Cc $D]
            apply $upd T_z0 [dalab::lines::relerr $zi [dalab::lines::z0_T_arms $w $L $C $r]]
            apply $upd T_z0_printed [dalab::lines::relerr $zi [dalab::lines::z0_T_printed $w $L $C $r]]
        }
    }
    dict set m L_move $mL
    dict set m T_move $mT
    return $m
}

# |Zin| and phase of both sections: simulation (points) and exact closed forms (lines),
# with the simplified forms dashed.
proc lab::plot {data L C r R dir corner} {
    namespace upvar ::dalab::lines pi pi
    set f [open [file join $dir zin_plot.dat] w]
    puts $f "# f_GHz |ZL|sim argZL|sim |ZT|sim argZT|sim |ZL|(7) argZL(7) |ZT|(8) argZT(8) |ZL|(9) argZL(9) |ZT|(10) argZT(10)"
    foreach row $data {
        set w [expr {2*$pi*[lindex $row 0]}]
        set line [format %.6g [expr {[lindex $row 0]/1e9}]]
        foreach z [list [cx $row 0] [cx $row 1] \
                [dalab::lines::zin_L_exact $w $L $C $r $R] [dalab::lines::zin_T_exact $w $L $C $r $R] \
                [dalab::lines::zin_L_simple $w $L $C $r $R] [dalab::lines::zin_T_simple $w $L $C $r $R]] {
            append line [format " %.6g %.6g" [math::complexnumbers::mod $z] \
                [expr {180.0/$pi*[math::complexnumbers::arg $z]}]]
        }
        puts $f $line
    }
    close $f
    dalab::plot::run $dir zin "
set multiplot layout 2,1 title 'Lab 1: input impedance of the terminated L and T sections ($corner)'
set logscale x
set grid
set xlabel 'frequency (GHz)'
set ylabel '|Zin| (ohm)'
set key left top
plot 'zin_plot.dat' u 1:2 w p pt 7 ps 0.6 t 'L sim', '' u 1:6 w l lw 2 t 'L eq.(7)', '' u 1:10 w l dt 2 t 'L eq.(9)', \
     '' u 1:4 w p pt 5 ps 0.6 t 'T sim', '' u 1:8 w l lw 2 t 'T eq.(8)', '' u 1:12 w l dt 2 t 'T eq.(10)'
set ylabel 'phase (deg)'
plot 'zin_plot.dat' u 1:3 w p pt 7 ps 0.6 t 'L sim', '' u 1:7 w l lw 2 t 'L eq.(7)', '' u 1:11 w l dt 2 t 'L eq.(9)', \
     '' u 1:5 w p pt 5 ps 0.6 t 'T sim', '' u 1:9 w l lw 2 t 'T eq.(8)', '' u 1:13 w l dt 2 t 'T eq.(10)'
unset multiplot"
}
