# Closed forms of seed 000 (Xu et al. 2011), equations (3)-(10), for one lumped section.
# L-section (Fig. 4 as eq. (9) implies): shunt C||r at the input, series L, load R.
# T-section (Fig. 5 as eq. (8) implies): series L, shunt C||r, series L, load R.
# Complex arithmetic from tcllib (math::complexnumbers); values are {re im} pairs.
package require math::complexnumbers

namespace eval dalab::lines {
    namespace import ::math::complexnumbers::*
    variable pi 3.141592653589793
}

proc dalab::lines::c {re {im 0}} { return [complex $re $im] }

# shunt branch of the gain cell's input: C in parallel with r
proc dalab::lines::zshunt {w C r} {
    return [/ [c 1] [+ [c 0 [expr {$w*$C}]] [c [expr {1.0/$r}]]]]
}

# eq. (7), read as the admittance sum it prints: 1/(jwC + 1/r + 1/(jwL + R));
# expanded it is (jwLr + Rr) / (-w^2 LrC + jwRrC + r + jwL + R).
proc dalab::lines::zin_L_exact {w L C r R} {
    set y [+ [c 0 [expr {$w*$C}]] [c [expr {1.0/$r}]]]
    set y [+ $y [/ [c 1] [c $R [expr {$w*$L}]]]]
    return [/ [c 1] $y]
}

# eq. (8): jwL + eq. (7)
proc dalab::lines::zin_T_exact {w L C r R} {
    return [+ [c 0 [expr {$w*$L}]] [zin_L_exact $w $L $C $r $R]]
}

# eq. (9): (jwLr + Rr) / (jwRrC + r + jwL + R)
proc dalab::lines::zin_L_simple {w L C r R} {
    set num [c [expr {$R*$r}] [expr {$w*$L*$r}]]
    set den [c [expr {$r + $R}] [expr {$w*$R*$r*$C + $w*$L}]]
    return [/ $num $den]
}

# eq. (10): (-w^2 L^2 + jwL(2r + R) + Rr) / (jwRrC + r + jwL + R)
proc dalab::lines::zin_T_simple {w L C r R} {
    set num [c [expr {-$w*$w*$L*$L + $R*$r}] [expr {$w*$L*(2*$r + $R)}]]
    set den [c [expr {$r + $R}] [expr {$w*$R*$r*$C + $w*$L}]]
    return [/ $num $den]
}

# eq. (5) as printed: jwL/2 + sqrt(-(wL/2)^2 + jwL/(jwC + 1/r)).
# This is the iterative impedance seen from the series (L) end of the section.
proc dalab::lines::z0_L_printed {w L C r} {
    set d [+ [c [expr {-($w*$L/2)*($w*$L/2)}]] [* [c 0 [expr {$w*$L}]] [zshunt $w $C $r]]]
    return [+ [c 0 [expr {$w*$L/2}]] [sqrt $d]]
}

# eq. (5) seen from the shunt (C) end, where Fig. 4's source sits: -jwL/2 + sqrt(...)
proc dalab::lines::z0_L_input {w L C r} {
    set d [+ [c [expr {-($w*$L/2)*($w*$L/2)}]] [* [c 0 [expr {$w*$L}]] [zshunt $w $C $r]]]
    return [+ [c 0 [expr {-$w*$L/2}]] [sqrt $d]]
}

# eq. (6) as printed: sqrt(-w^2 L^2/4 + jwL/(jwC + 1/r)) -- a T of total series L (arms L/2).
proc dalab::lines::z0_T_printed {w L C r} {
    set d [+ [c [expr {-$w*$w*$L*$L/4}]] [* [c 0 [expr {$w*$L}]] [zshunt $w $C $r]]]
    return [sqrt $d]
}

# eq. (6) for the section of eq. (8), whose arms are L each (total 2L): L -> 2L in (6).
proc dalab::lines::z0_T_arms {w L C r} {
    return [z0_T_printed $w [expr {2*$L}] $C $r]
}

# eq. (3): line inductance from the line impedance and the cell's input capacitance
proc dalab::lines::lb {z0 cbe} { return [expr {$z0*$z0*$cbe/2.0}] }

# eq. (4): cut-off of the line
proc dalab::lines::fc {lb cbe} {
    variable pi
    return [expr {1.0/(2*$pi*sqrt($lb*$cbe))}]
}

# ABCD of a two-port from an open-circuit and a short-circuit run, each driven by
# a 1 A AC current into port 1: open gives V1o, V2o; short gives V1s and I2s (into the short).
proc dalab::lines::abcd {v1o v2o v1s i2s} {
    set A [/ $v1o $v2o]
    set C [/ [c 1] $v2o]
    set B [/ $v1s $i2s]
    set D [/ [c 1] $i2s]
    return [list $A $B $C $D]
}

# Iterative impedance at port 1: Z = (AZ + B)/(CZ + D) -> CZ^2 + (D-A)Z - B = 0,
# the root with the larger real part (the passive one).
proc dalab::lines::iterative {A B C D} {
    set amd [- $A $D]
    set s [sqrt [+ [* $amd $amd] [* [c 4] [* $B $C]]]]
    set z1 [/ [+ $amd $s] [* [c 2] $C]]
    set z2 [/ [- $amd $s] [* [c 2] $C]]
    return [expr {[real $z1] >= [real $z2] ? $z1 : $z2}]
}

# |a-b|/|b| in percent
proc dalab::lines::relerr {a b} {
    return [expr {100.0*[mod [- $a $b]]/[mod $b]}]
}
