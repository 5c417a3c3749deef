# Lab 2 checker: the gain cell at its operating point against the hand budget
# A = n gm Z0 / 2 (seed 000, eq. 2), the line inductance (eq. 3) and cut-off (eq. 4).
namespace eval lab {
    variable title "Gain cell: operating point, gain budget, line inductance and cut-off"
    variable default_corners {tt ff ss}
    variable checks {
        gain     "n gm Z0/2 (n=4, Z0=50) from the op gm of XM1: >= the gain row at 1.8 V, >= the yield row's 4 dB at 1.62 V, each corner"
        current  "supply current of four cells (drains fed through 50 ohm from vdd) plus the gate bias, each corner at 1.8 V"
        line_l   "line impedance sqrt(l_gate_section/(C_tap + c_line_extra)) against Z0; C_tap from the cell's AC gate current at 1 GHz with the drain on Z0/2 (eq. 3: the section is 2 Lb)"
        cutoff   "line cut-off fc = 1/(2 pi sqrt(Lb C)) (eq. 4) with Lb = l_gate_section/2 and C = C_tap + c_line_extra, over the 4 GHz band edge"
    }
    variable n_stages 4
    variable z0 50.0
    variable band_edge 4e9
    variable supplies {1.8 1.62}
    variable vgs_sweep {}
    for {set i 0} {$i <= 32} {incr i} { lappend vgs_sweep [format %.3f [expr {0.4 + 0.025*$i}]] }
}

proc lab::grade {ctx} {
    variable n_stages
    variable z0
    set sub [dict get $ctx submission]
    if {[file isdirectory $sub]} { set sub [file join $sub gain_cell.sp] }
    set deck [dalab::sandbox::load_deck $sub [dict get $ctx labdir]]
    dalab::sandbox::require_subckt $deck gain_cell {drain gate vss}
    dalab::sandbox::require_subckt $deck gate_bias {vdd bias vss}
    set l_sec [dalab::sandbox::require_param $deck l_gate_section]
    # fixed shunt capacitance per tap besides the cell (spiral to substrate, pads); optional
    set c_extra 0.0
    if {[dict exists $deck params c_line_extra]} { set c_extra [dalab::sandbox::require_param $deck c_line_extra] }
    set xm1 [dalab::sandbox::require_instance $deck gain_cell xm1 sky130_fd_pr__nfet_01v8]
    foreach k {w l nf} {
        set raw [expr {[dict exists $xm1 params $k] ? [dict get $xm1 params $k] : ($k eq "nf" ? 1 : "")}]
        set dev($k) [dalab::si $raw]
        if {$dev($k) eq ""} {
            dalab::ungradable "[dict get $deck name] line [dict get $xm1 line]: XM1 needs a plain number for $k= (found '$raw')"
        }
    }

    set template [dalab::ngspice::read_file [file join [dict get $ctx labdir] benches op.sp]]
    set jobs {}
    foreach corner [dict get $ctx corners] {
        foreach vdd $lab::supplies {
            set name "$corner 27C ${vdd} V"
            set rundir [file join [dict get $ctx out] run-$corner-$vdd]
            dalab::ngspice::prepare $rundir [dalab::ngspice::fill $template [dict create \
                KIT_LIB [dalab::ngspice::kit_lib] CORNER $corner TEMP 27 VDD $vdd SUBMISSION $sub \
                W $dev(w) L $dev(l) NF $dev(nf) VGS_LIST $lab::vgs_sweep]]
            lappend jobs [dict create name $name rundir $rundir corner $corner vdd $vdd]
        }
    }
    puts stderr "Lab 2: [llength $jobs] ngspice runs"
    set runs [dalab::ngspice::run_jobs $jobs 180 "op"]

    set typ ""
    foreach job $jobs {
        set cond [dict get $job name]
        set res [dict get $runs $cond]
        set why [dalab::ngspice::why $res]
        set gm [dalab::ngspice::value $res gm]
        if {$why eq "" && $gm eq ""} { set why "the bench could not read XM1's operating point" }
        set nominal [expr {[dict get $job vdd] == 1.8}]
        if {$why ne ""} {
            dalab::report::row_error gain $cond $why [expr {$nominal ? "gain" : "yield_gain"}]
            if {$nominal} { dalab::report::row_error current $cond $why current }
            continue
        }
        set id [dalab::ngspice::value $res id]
        set a [expr {$n_stages*$gm*$z0/2.0}]
        set adb [expr {$a > 0 ? 20*log10($a) : -999}]
        set detail "gm [dalab::fmt [expr {$gm*1e3}]] mS at Id [dalab::fmt [expr {$id*1e3}]] mA, VGS [dalab::fmt [dalab::ngspice::value $res vbias]] V, VDS [dalab::fmt [dalab::ngspice::value $res vdrain]] V"
        dalab::report::row gain $cond $adb [expr {$nominal ? "gain" : "yield_gain"}] $detail
        if {$nominal} {
            set idd [expr {1e3*[dalab::ngspice::value $res idd]}]
            dalab::report::row current $cond $idd current \
                "4 x Id = [dalab::fmt [expr {4e3*$id}]] mA, bias [dalab::fmt [expr {$idd - 4e3*$id}]] mA"
        }
        if {$typ eq "" && [dict get $job corner] eq "tt" && $nominal} { set typ $res }
    }
    if {$typ eq ""} {
        # no tt run at 1.8 V: the line checks use the first nominal-supply run
        foreach job $jobs {
            set res [dict get $runs [dict get $job name]]
            if {[dict get $job vdd] == 1.8 && [dalab::ngspice::value $res ctap] ne ""} { set typ $res; break }
        }
    }
    if {$typ eq ""} {
        dalab::report::row_error line_l "1.8 V" "no operating point to measure" line_l_match
        dalab::report::row_error cutoff "1.8 V" "no operating point to measure" fc_ratio
        return
    }
    set cond "[dict get $typ job corner] 27C 1.8 V"
    # BSIM4 reports cgs negative and without overlap: Cgs = -cgs + cgso (field-notes)
    set cgs [expr {-[dalab::ngspice::value $typ cgs] + [dalab::ngspice::value $typ cgso]}]
    set cgg_op [expr {[dalab::ngspice::value $typ cgg] + [dalab::ngspice::value $typ cgso] \
        + [dalab::ngspice::value $typ cgdo] + [dalab::ngspice::value $typ cgbo]}]
    set ctap [dalab::ngspice::value $typ ctap]
    set cline [expr {$ctap + $c_extra}]
    set zline [expr {sqrt($l_sec/$cline)}]
    set lb_cgs [dalab::lines::lb $z0 $cgs]
    dalab::report::row line_l "$cond Zline [dalab::fmt $zline] ohm vs Z0 [dalab::fmt $z0] ohm" \
        [expr {100.0*abs($zline - $z0)/$z0}] line_l_match \
        "l_gate_section [dalab::fmt [expr {$l_sec*1e9}]] nH against Z0^2 C = 2 Lb = [dalab::fmt [expr {$z0*$z0*$cline*1e9}]] nH; C_tap [dalab::fmt [expr {$ctap*1e15}]] fF + c_line_extra [dalab::fmt [expr {$c_extra*1e15}]] fF; eq. (3) with the device's Cgs alone ([dalab::fmt [expr {$cgs*1e15}]] fF): Lb = [dalab::fmt [expr {$lb_cgs*1e12}]] pH"
    set fc [dalab::lines::fc [expr {$l_sec/2.0}] $cline]
    dalab::report::row cutoff "$cond fc (4) = [dalab::fmt [expr {$fc/1e9}]] GHz" [expr {$fc/$lab::band_edge}] fc_ratio
    set cheld [dalab::ngspice::value $typ cgg_ac_held]
    set cheld_op [dalab::ngspice::value $typ cgg_held_op]
    if {$cheld ne "" && $cheld_op ne ""} {
        dalab::report::note [format "the op's cgg + cgso + cgdo + cgbo of the bare XM1 %.1f fF against its AC gate current at 1 GHz, drain held, %.1f fF (%+.1f %%)" \
            [expr {$cheld_op*1e15}] [expr {$cheld*1e15}] [expr {100.0*($cheld_op - $cheld)/$cheld}]]
    }
    dalab::report::note "Cgs = -cgs + cgso = [dalab::fmt [expr {$cgs*1e15}]] fF; device Cgg with overlaps (op) [dalab::fmt [expr {$cgg_op*1e15}]] fF; the cell's AC gate capacitance at 1 GHz with its drain on Z0/2 [dalab::fmt [expr {$ctap*1e15}]] fF (device with the Miller share of Cgd, anything else at the gate pin)"
    plot_sweep $typ [dict get $ctx out] [array get dev]
}

# gm, gm/Id and fT against VGS for XM1's W/L at the cell's drain voltage (PNG)
proc lab::plot_sweep {res dir devlist} {
    array set dev $devlist
    if {![dict exists $res results sweep]} return
    set f [open [file join $dir sweep.dat] w]
    puts $f "# VGS_V Id_mA gm_mS gm/Id_1/V fT_GHz"
    foreach row [dict get $res results sweep] {
        lassign $row vg id gm cgg cgso cgdo cgbo
        set ctot [expr {$cgg + $cgso + $cgdo + $cgbo}]
        set ft [expr {$gm/(2*$dalab::lines::pi*$ctot)/1e9}]
        set gmid [expr {$id > 0 ? $gm/$id : 0}]
        puts $f [format "%.3f %.5g %.5g %.5g %.5g" $vg [expr {$id*1e3}] [expr {$gm*1e3}] $gmid $ft]
    }
    close $f
    dalab::plot::run $dir sweep "
set multiplot layout 3,1 title 'Lab 2: nfet_01v8 W=$dev(w) L=$dev(l) nf=$dev(nf) at the cell drain voltage (tt, 27 C)'
set grid
set xlabel 'VGS (V)'
set ylabel 'gm (mS)'
plot 'sweep.dat' u 1:3 w lp pt 7 ps 0.5 t 'gm'
set ylabel 'gm/Id (1/V)'
plot 'sweep.dat' u 1:4 w lp pt 7 ps 0.5 t 'gm/Id'
set ylabel 'fT (GHz)'
plot 'sweep.dat' u 1:5 w lp pt 7 ps 0.5 t 'fT = gm / (2 pi Cgg)'
unset multiplot"
}
