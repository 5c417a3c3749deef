# Unit tests of the grader's library (sourced by tests/run.tcl).

test "si parses engineering suffixes" {
    foreach {t v} {150p 150e-12 60f 60e-15 44k 44e3 2meg 2e6 1.5 1.5 10mil 254e-6 3nH 3e-9} {
        assert {abs([dalab::si $t] - $v) <= 1e-9*abs($v)} "$t -> [dalab::si $t], expected $v"
    }
    assert {[dalab::si {{l_sec*2}}] eq ""} "an expression is not a plain number"
}

test "spec table: every brief row is present with the brief's figure" {
    set ids [dalab::spec::ids]
    foreach id {gain flatness s11 s22 s12 p1db current area yield yield_gain yield_s11} {
        assert {$id in $ids} "spec row $id missing"
        assert {[dalab::spec::get $id brief] ne "-"} "spec row $id has no brief figure"
    }
    assert {[dalab::spec::meets gain 5.0] && ![dalab::spec::meets gain 4.99]} "gain is a minimum"
    assert {[dalab::spec::meets s11 -10] && ![dalab::spec::meets s11 -9.9]} "s11 is a maximum"
}

# the sandbox on small decks written here
proc deck_refusal {text} {
    global build
    set p [file join $build unit deck.sp]
    file mkdir [file dirname $p]
    set f [open $p w]; puts $f $text; close $f
    if {[catch {dalab::sandbox::load_deck $p [file join $::root labs]} msg opts]} {
        assert {[dict get $opts -errorcode] eq {DALAB UNGRADABLE}} "not a grading refusal: $msg"
        return $msg
    }
    return ""
}
test "sandbox refuses control blocks, shell, analyses and outside includes" {
    foreach {deck why} {
        ".control\nquit\n.endc" ".control"
        "R1 a b 1k\n.tran 1n 1u" ".tran"
        "R1 a b 1k\nshell ls" "shell"
        ".include /etc/hosts" "outside"
        ".lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt" "model library"
        ".subckt a x y\nR1 x y 1" "never closed"
        ".param l_sec={2*x}" ""
    } {
        set msg [deck_refusal [subst -nocommands -novariables $deck]]
        if {$why eq ""} {
            assert {$msg eq ""} "refused a valid deck: $msg"
        } else {
            assert {[string first $why $msg] >= 0} "deck '$deck': expected refusal naming '$why', got '$msg'"
            assert {[string match "*line*" $msg] || [string match "*never closed*" $msg]} "refusal names no line: $msg"
        }
    }
}

test "closed forms: (9)/(10) tend to (7)/(8) at low frequency, ABCD iterative impedance" {
    set L 150e-12; set C 60e-15; set r 44e3; set R 50
    set w [expr {2*$dalab::lines::pi*1e8}]
    assert {[dalab::lines::relerr [dalab::lines::zin_L_simple $w $L $C $r $R] [dalab::lines::zin_L_exact $w $L $C $r $R]] < 1e-3} "(9) vs (7)"
    assert {[dalab::lines::relerr [dalab::lines::zin_T_simple $w $L $C $r $R] [dalab::lines::zin_T_exact $w $L $C $r $R]] < 1e-3} "(10) vs (8)"
    # a lossless L-section of 50 ohm: iterative impedance ~ 50 at low frequency
    set z [dalab::lines::z0_L_input $w $L $C 1e15]
    assert {abs([lindex $z 0] - 50) < 0.01} "(5) at low f is $z"
    # ABCD of a series 10-ohm resistor then shunt 1 S: iterative impedance by hand
    set A {1 0}; set B {10 0}; set Cc {0 0}; set D {1 0}
    set Cc {1e-9 0}
    set zi [dalab::lines::iterative $A $B $Cc $D]
    assert {[lindex $zi 0] > 0} "iterative impedance has a positive real part"
}

test "runner: a failing simulation and a hung one are reported as such" {
    global build
    set bad [file join $build unit run-bad]
    dalab::ngspice::prepare $bad "* no such model\nX1 a 0 no_such_subckt\nV1 a 0 1\n.control\nop\necho RESULT x 1\n.endc\n.end\n"
    set slow [file join $build unit run-slow]
    dalab::ngspice::prepare $slow "* loads the kit: longer than the 1 s limit\n.lib [dalab::ngspice::kit_lib] tt\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho RESULT x 1\n.endc\n.end\n"
    set runs [dalab::ngspice::run_jobs [list [dict create name bad rundir $bad] [dict create name slow rundir $slow]] 1]
    set why [dalab::ngspice::why [dict get $runs bad]]
    assert {[string match -nocase "*no_such_subckt*" $why] || [string match -nocase "*ngspice*" $why]} "bad deck: '$why'"
    assert {[dict get $runs slow status] eq "timeout"} "slow deck status [dict get $runs slow status]"
    assert {[string match "*time limit*" [dalab::ngspice::why [dict get $runs slow]]]} "timeout message"
    return "bad: $why"
}
