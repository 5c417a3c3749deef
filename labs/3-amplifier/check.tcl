# Lab 3 checker: the four-stage distributed amplifier da_amp against the specification
# table over corners, temperatures, supply and mismatch.
# One ngspice run per condition does every analysis of that condition (op, S-parameters,
# stability sweep, and, where asked, the 2 GHz compression sweep); Monte Carlo runs load
# the mismatch section (*_mm) and are split in chunks of seeds across the cores.
package require math::statistics
package require dalab::spiral

namespace eval lab {
    variable title "Distributed amplifier: S-parameters, compression, corners, temperature, mismatch"
    variable default_corners {tt ff ss sf fs}
    variable checks {
        gain      "S21 minimum over 0.5-4 GHz (sp bench), every condition at 1.8 V"
        flatness  "S21 max - min over 0.5-4 GHz, every condition at 1.8 V"
        s11       "S11 maximum over 0.5-4 GHz"
        s22       "S22 maximum over 0.5-4 GHz"
        s12       "S12 maximum over 0.5-4 GHz"
        stability "Edwards-Sinsky mu minimum from 10 MHz to 100 GHz (Rollett K printed beside it)"
        current   "supply current from vdd at the operating point"
        p1db      "output power at 1 dB compression, 2 GHz tone, .tran with the fundamental by DFT over settled periods"
        yield     "mismatch Monte Carlo at 1.62 V (tt_mm, fixed seeds from 1): share with S21 >= yield_gain and S11 <= yield_s11"
    }
    variable temps_full {-40 27 125}
    variable mc_seeds_full 40
    variable mc_seeds_quick 10
    variable mc_chunk 10
    # quick form (CI): typical and two extremes of process and temperature
    variable quick_conditions {{tt 27} {ff -40} {ss 125}}
    variable p1db_quick {{tt 27} {ss 125}}
    variable timeout 900
}

proc lab::grade {ctx} {
    set sub [dict get $ctx submission]
    if {[file isdirectory $sub]} { set subdir $sub; set sub [file join $sub da_amp.sp] } else { set subdir [file dirname $sub] }
    set deck [dalab::sandbox::load_deck $sub [dict get $ctx labdir]]
    dalab::sandbox::require_subckt $deck da_amp {in out vdd vss}
    check_no_ideal $deck
    # spirals: the project's own lumped model, written from the submitted geometry
    set csv [file join $subdir spirals.csv]
    if {![file isfile $csv]} { dalab::ungradable "missing file spirals.csv (the spirals' geometry; the handout gives its columns)" }
    set out [dict get $ctx out]
    set spirals [file join $out spirals.sp]
    if {[catch {spiral::write_file $spirals $csv} msg]} { dalab::ungradable "spirals.csv: $msg" }
    check_spiral_instances $deck [lmap r [spiral::read_csv $csv] {string tolower [dict get $r name]}]

    # the conditions
    set quick [dict get $ctx quick]
    set conds {}
    if {$quick} {
        foreach c $lab::quick_conditions {
            lassign $c corner temp
            if {$corner in [dict get $ctx corners]} { lappend conds [list $corner $temp 1.8 [expr {$c in $lab::p1db_quick}]] }
        }
    } else {
        foreach corner [dict get $ctx corners] {
            foreach temp $lab::temps_full { lappend conds [list $corner $temp 1.8 1] }
        }
    }
    set template [dalab::ngspice::read_file [file join [dict get $ctx labdir] benches corner.sp]]
    set p1db_block [dalab::ngspice::read_file [file join [dict get $ctx labdir] benches p1db.ctl]]
    set jobs {}
    foreach c $conds {
        lassign $c corner temp vdd withp1db
        set name "$corner [format %gC $temp] $vdd V"
        set rundir [file join $out run-$corner-$temp-$vdd]
        dalab::ngspice::prepare $rundir [dalab::ngspice::fill $template [dict create \
            KIT_LIB [dalab::ngspice::kit_lib] CORNER $corner TEMP $temp VDD $vdd \
            SUBMISSION $sub SPIRALS $spirals P1DB [expr {$withp1db ? $p1db_block : ""}]]]
        lappend jobs [dict create name $name rundir $rundir kind corner corner $corner temp $temp p1db $withp1db]
    }
    # Monte Carlo: fixed seeds 1..N in chunks
    set nseeds [expr {$quick ? $lab::mc_seeds_quick : $lab::mc_seeds_full}]
    set mc_template [dalab::ngspice::read_file [file join [dict get $ctx labdir] benches mc.sp]]
    for {set s 1} {$s <= $nseeds} {incr s $lab::mc_chunk} {
        set seeds {}
        for {set k $s} {$k < $s + $lab::mc_chunk && $k <= $nseeds} {incr k} { lappend seeds $k }
        set rundir [file join $out run-mc-$s]
        dalab::ngspice::prepare $rundir [dalab::ngspice::fill $mc_template [dict create \
            KIT_LIB [dalab::ngspice::kit_lib] CORNER tt_mm TEMP 27 VDD 1.62 \
            SUBMISSION $sub SPIRALS $spirals SEEDS $seeds]]
        lappend jobs [dict create name "mc seeds [lindex $seeds 0]-[lindex $seeds end]" rundir $rundir kind mc]
    }
    set t0 [clock milliseconds]
    puts stderr "Lab 3: [llength $jobs] ngspice runs ([llength $conds] conditions, $nseeds Monte Carlo seeds) on [dalab::ncores] cores"
    # long runs first so the cores stay busy
    set jobs [lsort -command {apply {{a b} {expr {[dict get $b p1db_or_mc] - [dict get $a p1db_or_mc]}}}} \
        [lmap j $jobs {dict set j p1db_or_mc [expr {[dict get $j kind] eq "mc" || [dict get $j p1db]}]}]]
    set runs [dalab::ngspice::run_jobs $jobs $lab::timeout "run"]
    dalab::report::note [format "%d ngspice runs, wall time %.1f s" [llength $jobs] [expr {([clock milliseconds]-$t0)/1000.0}]]

    set sp_rows {gain s21_min_db gain  flatness flatness_db flatness  s11 s11_max_db s11  s22 s22_max_db s22  s12 s12_max_db s12}
    set mc {}
    set mc_failed {}
    set plotted_runs {}
    foreach job $jobs {
        set name [dict get $job name]
        set res [dict get $runs $name]
        set why [dalab::ngspice::why $res]
        if {[dict get $job kind] eq "mc"} {
            if {$why ne "" || ![dict exists $res results mc]} {
                lappend mc_failed "$name: [expr {$why ne "" ? $why : "no results"}]"
                continue
            }
            foreach r [dict get $res results mc] { lappend mc $r }
            continue
        }
        if {$why eq "" && [dalab::ngspice::value $res s21_min_db] eq ""} { set why "the S-parameter analysis printed no figures" }
        if {$why ne ""} {
            foreach {chk key spec} $sp_rows { dalab::report::row_error $chk $name $why $spec }
            dalab::report::row_error stability $name $why stability
            dalab::report::row_error current $name $why current
            if {[dict get $job p1db]} { dalab::report::row_error p1db $name $why p1db }
            continue
        }
        foreach {chk key spec} [concat $sp_rows {stability mu_min stability current idd_ma current}] {
            set v [dalab::ngspice::value $res $key]
            if {$v eq ""} { dalab::report::row_error $chk $name [dalab::ngspice::first_error $res] $spec; continue }
            set note [expr {$chk eq "stability" ? "Rollett K min [dalab::fmt [dalab::ngspice::value $res k_min]]" : ""}]
            dalab::report::row $chk $name $v $spec $note
        }
        if {[dict get $job p1db]} {
            set p [dalab::ngspice::value $res p1db_out_dbm]
            if {$p eq ""} {
                dalab::report::row_error p1db $name [dalab::ngspice::first_error $res] p1db
            } elseif {$p <= -999} {
                dalab::report::row_error p1db $name "no 1 dB compression within the input sweep" p1db
            } else {
                dalab::report::row p1db $name $p p1db "small-signal gain [dalab::fmt [dalab::ngspice::value $res gain_ss_db]] dB, input P1dB [dalab::fmt [dalab::ngspice::value $res p1db_in_dbm]] dBm"
            }
        }
        lappend plotted_runs [list $name [dict get $res rundir] [dict get $job p1db] \
            [dalab::ngspice::value $res p1db_in_dbm] [dalab::ngspice::value $res p1db_out_dbm]]
    }
    yield_rows $mc $mc_failed $nseeds $out
    plots $plotted_runs $out
    worst_notes
}

# No ideal element may stay in the signed-off block: passives must be kit devices
# and spirals the lab's model; sources have no place in it.
proc lab::check_no_ideal {deck} {
    foreach pair [dalab::sandbox::subckt_lines $deck da_amp] {
        lassign $pair n t
        set first [string tolower [string index $t 0]]
        if {$first in {r c l v i e f g h b k}} {
            dalab::ungradable "[dict get $deck name] line $n: '[lindex $t 0]' is an ideal element; da_amp holds kit devices (res_high_po, cap_mim_m3_1, nfet_01v8) and spiral_* instances only"
        }
    }
}

# Every spiral_<name> instance in da_amp needs a row <name> in spirals.csv.
proc lab::check_spiral_instances {deck names} {
    foreach pair [dalab::sandbox::subckt_lines $deck da_amp] {
        lassign $pair n t
        set toks [regexp -all -inline {\S+} [string tolower $t]]
        if {[string index [lindex $toks 0] 0] ne "x"} continue
        set model [lindex [lsearch -all -inline -not -glob $toks *=*] end]
        if {[regexp {^spiral_(.+)$} $model -> sname] && $sname ni $names} {
            dalab::ungradable "[dict get $deck name] line $n: $model has no row '$sname' in spirals.csv (rows: [join $names {, }])"
        }
    }
}

proc lab::yield_rows {mc failed nseeds out} {
    set cond "tt_mm 27C 1.62 V, [llength $mc] of $nseeds seeds"
    if {![llength $mc]} {
        dalab::report::row_error yield $cond "Monte Carlo runs failed: [join $failed {; }]" yield
        return
    }
    set gmin [dalab::spec::limit yield_gain]
    set smax [dalab::spec::limit yield_s11]
    set pass 0
    set gains {}
    set s11s {}
    set f [open [file join $out mc.dat] w]
    puts $f "# seed s21_min_db s11_max_db"
    foreach r [lsort -integer -index 0 $mc] {
        lassign $r seed g s
        puts $f "$seed $g $s"
        lappend gains $g
        lappend s11s $s
        if {[dalab::spec::meets yield_gain $g] && [dalab::spec::meets yield_s11 $s]} { incr pass }
    }
    close $f
    # a seed that did not run counts as a failure
    set pct [expr {100.0*$pass/$nseeds}]
    set gm [math::statistics::mean $gains]
    set gs [expr {[llength $gains] > 1 ? [math::statistics::stdev $gains] : 0}]
    set sm [math::statistics::mean $s11s]
    set ss [expr {[llength $s11s] > 1 ? [math::statistics::stdev $s11s] : 0}]
    set note [format "S21 min: mean %.3f dB, sigma %.3f dB; S11 max: mean %.2f dB, sigma %.3f dB; %d of %d pass" $gm $gs $sm $ss $pass $nseeds]
    if {[llength $failed]} { append note "; failed runs: [join $failed {; }]" }
    dalab::report::row yield $cond $pct yield $note
    # histogram of S21 min
    dalab::plot::run $out yield "
set multiplot layout 1,2 title 'Lab 3: Monte Carlo with mismatch, tt_mm, 1.62 V, $nseeds seeds'
set grid
binw = 0.05
bin(x) = binw*floor(x/binw) + binw/2
set style fill solid 0.6
set key off
set xrange \[[expr {$gmin - 0.5}]:*\]
set xlabel 'S21 minimum 0.5-4 GHz (dB); red: the yield limit'
set ylabel 'runs'
set arrow 1 from $gmin, graph 0 to $gmin, graph 1 nohead lw 2 lc rgb 'red'
plot 'mc.dat' u (bin(\$2)):(1.0) smooth freq w boxes t 'S21 min'
unset arrow 1
set xrange \[*:[expr {$smax + 0.5}]\]
set xlabel 'S11 maximum 0.5-4 GHz (dB); red: the yield limit'
set arrow 2 from $smax, graph 0 to $smax, graph 1 nohead lw 2 lc rgb 'red'
plot 'mc.dat' u (bin(\$3)):(1.0) smooth freq w boxes t 'S11 max'
unset multiplot"
}

# S-parameters over the conditions, and Pout-Pin with the 1 dB point
proc lab::plots {runs out} {
    set sp {}
    set pp {}
    set marks [open [file join $out p1db_points.dat] w]
    puts $marks "# pin_dbm pout_dbm at the 1 dB compression point, one line per condition"
    foreach r $runs {
        lassign $r name dir withp pin1 pout1
        if {$withp && $pin1 ne "" && $pout1 ne "" && $pout1 > -999} { puts $marks "$pin1 $pout1" }
        set tag [string map {" " _} $name]
        if {[file exists [file join $dir sp_db.dat]]} {
            file copy -force [file join $dir sp_db.dat] [file join $out sp_$tag.dat]
            lappend sp [list $name sp_$tag.dat]
        }
        if {$withp && [file exists [file join $dir p1db.dat]]} {
            file copy -force [file join $dir p1db.dat] [file join $out p1db_$tag.dat]
            lappend pp [list $name p1db_$tag.dat]
        }
    }
    close $marks
    if {[llength $sp]} {
        set script "set multiplot layout 2,2 title 'Lab 3: S-parameters of da_amp over conditions'\nset grid\nset xlabel 'frequency (GHz)'\nset ylabel 'dB'\nset key bottom left font ',8'\n"
        foreach {col label lim} [list 2 S21 [dalab::spec::limit gain] 3 S11 [dalab::spec::limit s11] 4 S22 [dalab::spec::limit s22] 5 S12 [dalab::spec::limit s12]] {
            set parts {}
            foreach s $sp { lappend parts "'[lindex $s 1]' u (\$1/1e9):$col w l t '[lindex $s 0]'" }
            lappend parts "$lim w l lw 2 dt 2 lc rgb 'red' t 'limit'"
            append script "set title '$label'\nplot [join $parts {, }]\n"
        }
        append script "unset multiplot\n"
        dalab::plot::run $out sparams $script
    }
    if {[llength $pp]} {
        set parts {}
        foreach s $pp {
            lappend parts "'[lindex $s 1]' u 1:2 w lp pt 7 ps 0.5 t 'Pout [lindex $s 0]'"
        }
        set lim [dalab::spec::limit p1db]
        lappend parts "'p1db_points.dat' u 1:2 w p pt 6 ps 2 lw 2 lc rgb 'black' t '1 dB compression points'"
        lappend parts "$lim w l dt 2 lc rgb 'red' t 'P1dB limit'"
        dalab::plot::run $out p1db "
set title 'Lab 3: output power against available input power at 2 GHz'
set grid
set xlabel 'available input power (dBm)'
set ylabel 'output power (dBm)'
set key top left
plot [join $parts {, }]"
    }
}

# the worst condition of each row, named
proc lab::worst_notes {} {
    set worst {}
    foreach r $dalab::report::rows {
        set spec [dict get $r spec]
        set m [dict get $r measured]
        if {$spec eq "" || ![string is double -strict $m]} continue
        set margin [dalab::spec::margin $spec $m]
        if {![dict exists $worst $spec] || $margin < [lindex [dict get $worst $spec] 0]} {
            dict set worst $spec [list $margin [dict get $r condition] $m]
        }
    }
    dict for {spec w} $worst {
        lassign $w margin cond m
        dalab::report::note [format "worst %-9s %s at %s (margin %s %s)" $spec [dalab::fmt $m] $cond [dalab::fmt $margin] [dalab::spec::get $spec unit]]
    }
}
